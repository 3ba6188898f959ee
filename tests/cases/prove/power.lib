/* Written inverters for the power comparison, proved at slew 20 ps and load 2 fF.
   INV_REFERENCE holds the energies that the measurements of test_power.cpp give,
   INV_HALVED holds every energy halved, as by a halved integral, and INV_SWAPPED holds
   the rise_power and fall_power tables swapped. Leakage and pin capacitance are right
   in all three; the pin capacitance cases are written by test_power.cpp itself. */
library (power_cases) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1pW";
  cell (INV_REFERENCE) {
    leakage_power () {
      value : 14;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 10.5;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.46;
      rise_capacitance : 0.46;
      fall_capacitance : 0.38;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2");
          values ("0.01, 0.02", "0.02, 0.03", "0.05, 0.07");
        }
        fall_power (power_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2");
          values ("0.01, 0.015", "0.015, 0.02", "0.025, 0.035");
        }
      }
    }
  }
  cell (INV_HALVED) {
    leakage_power () {
      value : 14;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 10.5;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.46;
      rise_capacitance : 0.46;
      fall_capacitance : 0.38;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2");
          values ("0.005, 0.01", "0.01, 0.015", "0.025, 0.035");
        }
        fall_power (power_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2");
          values ("0.005, 0.0075", "0.0075, 0.01", "0.0125, 0.0175");
        }
      }
    }
  }
  cell (INV_SWAPPED) {
    leakage_power () {
      value : 14;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 10.5;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.46;
      rise_capacitance : 0.46;
      fall_capacitance : 0.38;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2");
          values ("0.01, 0.015", "0.015, 0.02", "0.025, 0.035");
        }
        fall_power (power_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2");
          values ("0.01, 0.02", "0.02, 0.03", "0.05, 0.07");
        }
      }
    }
  }
}
