/* Pins and storage only: the independence bench reads nothing else. */
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (buf_1) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (inv_1) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (nand2_1) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
  cell (tiehi) {
    pin (H) { direction : output; function : "1"; }
  }
  cell (fill_1) {
  }
  cell (dff_1) {
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
  }
  cell (wdx_dicelat_1) {
    pin (D) { direction : input; }
    pin (GATE) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
    latch (IQ, IQN) { enable : "GATE"; data_in : "D"; }
  }
  cell (wdx_duplat_1) {
    pin (DA) { direction : input; }
    pin (DB) { direction : input; }
    pin (GATEA) { direction : input; }
    pin (GATEB) { direction : input; }
    pin (QA) { direction : output; function : "IQ"; }
    pin (QB) { direction : output; function : "IQ"; }
    latch (IQ, IQN) { enable : "GATEA"; data_in : "DA"; }
  }
  cell (wdx_dupdff_1) {
    pin (DA) { direction : input; }
    pin (DB) { direction : input; }
    pin (CLKA) { direction : input; clock : true; }
    pin (CLKB) { direction : input; clock : true; }
    pin (QA) { direction : output; function : "IQ"; }
    pin (QB) { direction : output; function : "IQ"; }
    ff (IQ, IQN) { clocked_on : "CLKA"; next_state : "DA"; }
  }
  cell (wdx_dupdffr_1) {
    pin (DA) { direction : input; }
    pin (DB) { direction : input; }
    pin (CLKA) { direction : input; clock : true; }
    pin (CLKB) { direction : input; clock : true; }
    pin (RESET_B) { direction : input; }
    pin (QA) { direction : output; function : "IQ"; }
    pin (QB) { direction : output; function : "IQ"; }
    ff (IQ, IQN) { clocked_on : "CLKA"; next_state : "DA"; clear : "!RESET_B"; }
  }
}
