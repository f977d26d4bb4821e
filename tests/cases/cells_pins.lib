library (toy) {
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
    }
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
    }
  }
  cell (sg13g2_buf_1) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (X) {
      direction : output;
    }
  }
}
