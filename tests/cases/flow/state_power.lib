library (tiny) {
  capacitive_load_unit (1,pf);
  cell (dff) {
    area : 20;
    pin (Q) {
      direction : "output";
      internal_power () {
        related_pin : "CLK";
        rise_power (scalar) { values ("0.025"); }
        fall_power (scalar) { values ("0.026"); }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      internal_power () {
        when : "(D * Q)";
        rise_power (scalar) { values ("0.011"); }
        fall_power (scalar) { values ("0.021"); }
      }
      internal_power () {
        when : "(!D * !Q)";
        rise_power (scalar) { values ("0.0108"); }
        fall_power (scalar) { values ("0.0107"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0110"); }
        fall_power (scalar) { values ("0.0207"); }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        rise_power (scalar) { values ("0.0013"); }
        fall_power (scalar) { values ("0.0013"); }
      }
    }
  }
  cell (mux) {
    area : 8;
    pin (X) {
      direction : "output";
      internal_power () {
        related_pin : "S";
        when : "A0 * !A1";
        rise_power (scalar) { values ("0.004"); }
        fall_power (scalar) { values ("0.004"); }
      }
      internal_power () {
        related_pin : "S";
        rise_power (scalar) { values ("0.005"); }
        fall_power (scalar) { values ("0.005"); }
      }
    }
    pin (S) {
      direction : "input";
      internal_power () {
        when : "A0";
        rise_power (scalar) { values ("0.002"); }
        fall_power (scalar) { values ("0.002"); }
      }
      internal_power () {
        rise_power (scalar) { values ("0.0021"); }
        fall_power (scalar) { values ("0.0021"); }
      }
    }
  }
}
