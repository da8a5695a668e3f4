library (no_output_threshold) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  nom_voltage : 0.7;
  nom_temperature : 25;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
}
