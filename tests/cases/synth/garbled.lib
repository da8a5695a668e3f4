library (iris_synth_garbled) {
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);

  cell (DFFHQNx2_ASAP7_75t_R) {
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.52;
    }
    pin (D
      direction : input;
      capacitance : 0.62;
    }
