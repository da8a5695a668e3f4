library (broken) {
  time_unit : "1ps"
  capacitive_load_unit (1,ff;
