/* Made-up cell for the function check. Its netlist in made_up.sp is a two-input NAND,
   and its function here is a NOR, so the two first disagree at A=0 B=1. */
library (made_up) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  cell (MADEUPx1) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "(!A * !B)";
      max_capacitance : 2.88;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1.44, 2.88");
          values ("10, 12", "14, 16");
        }
      }
    }
  }
}
