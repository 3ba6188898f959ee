/* The cells of a written R library as the snapped design sees them: the inverters of the
   CI sample and a NAND2, with their pins and nothing else. */
library (pifan_tt_0p70v_25c_R) {
  cell (INVx1_ASAP7_75t_R) {
    pin (A) { direction : input; capacitance : 0.6; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (INVx2_ASAP7_75t_R) {
    pin (A) { direction : input; capacitance : 1.1; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (INVx5_ASAP7_75t_R) {
    pin (A) { direction : input; capacitance : 2.8; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (INVx8_ASAP7_75t_R) {
    pin (A) { direction : input; capacitance : 4.4; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (NAND2xp33_ASAP7_75t_R) {
    pin (A) { direction : input; capacitance : 0.5; }
    pin (B) { direction : input; capacitance : 0.5; }
    pin (Y) { direction : output; function : "!(A B)"; }
  }
}
