# Slews at driven pins

foreach name {IRIS_LIBERTY IRIS_VERILOG IRIS_TOP IRIS_SDC IRIS_PINS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "slew: $name is not set"
    exit 1
  }
}

# Read the libraries, the netlist and its constraints
foreach liberty $env(IRIS_LIBERTY) {
  read_liberty $liberty
}
read_verilog $env(IRIS_VERILOG)
link_design $env(IRIS_TOP)
source $env(IRIS_SDC)

# Print each pin's slew on both edges
foreach name $env(IRIS_PINS) {
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    puts "slew: pin $name not found"
    exit 1
  }
  set rise [get_property $pin slew_max_rise]
  set fall [get_property $pin slew_max_fall]
  puts "slew $name $rise $fall"
}

# Report the pins past their max_transition when asked
if {[info exists env(IRIS_VIOLATIONS)] && $env(IRIS_VIOLATIONS) eq "1"} {
  puts "violations begin"
  report_check_types -max_slew -violators -digits 4
  puts "violations end"
}
puts "slew: done"
