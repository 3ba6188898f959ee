/* One inverter with made-up 2x2 tables, for the timed path script's tests. The figures
   are round numbers near INVx1's and time nothing real. */
library (time_path_cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  cell (INV) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.455;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 20", "12, 25");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("10, 30", "14, 34");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("7, 18", "11, 23");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("9, 27", "13, 31");
        }
      }
    }
  }
}
