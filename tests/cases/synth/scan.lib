library (iris_synth_scan) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;

  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.29160;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.52;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (D) {
      direction : input;
      capacitance : 0.62;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 46.08;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
  }

  cell (SDFLx1_ASAP7_75t_SL) {
    area : 0.3645;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQN, IQNN) {
      clocked_on : "!CLK";
      next_state : "(SE * !SI) + (!SE * !D)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.48;
    }
    pin (D) {
      direction : input;
      capacitance : 0.57;
    }
    pin (SE) {
      direction : input;
      capacitance : 1.45;
    }
    pin (SI) {
      direction : input;
      capacitance : 0.61;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
}
