/* pin_capacitance.lib with a rise_capacitance_range on INV_EQUAL A whose lower end lies
   one unit of the sixth digit below the written figure. OpenSTA reports the range, so
   the readers' pin capacitance check must fail on this library. */
library (pin_capacitance) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  cell (INV_EQUAL) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.615183;
      rise_capacitance : 0.615183;
      rise_capacitance_range (0.615182, 0.615183);
      fall_capacitance : 0.615183;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (NAND2_UNEQUAL) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.332627;
      rise_capacitance : 0.332394;
      fall_capacitance : 0.332627;
    }
    pin (B) {
      direction : input;
      capacitance : 0.354546;
      rise_capacitance : 0.354546;
      fall_capacitance : 0.354504;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
  }
}
