/* Two cells for the readers' pin capacitance check. INV_EQUAL has equal rise and fall
   capacitance, NAND2_UNEQUAL has the rise figure below the fall figure on A and above
   it on B. No pin has a range, so OpenSTA must report exactly the written figures. */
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
