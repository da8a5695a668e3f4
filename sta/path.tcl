# Timed path through a driver and a macro

foreach name {IRIS_LIBERTY IRIS_VERILOG IRIS_TOP IRIS_INPUT IRIS_DRIVER_IN IRIS_DRIVER_OUT
              IRIS_PIN IRIS_OUTPUT IRIS_SLEW IRIS_LOAD IRIS_PERIOD} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "path: $name is not set"
    exit 1
  }
}

# Read the libraries and the netlist
foreach liberty $env(IRIS_LIBERTY) {
  read_liberty $liberty
}
read_verilog $env(IRIS_VERILOG)
link_design $env(IRIS_TOP)
set_cmd_units -capacitance fF -time ps

# Find the input, the driver's pins, the macro pin and the output
set input [get_ports -quiet $env(IRIS_INPUT)]
set output [get_ports -quiet $env(IRIS_OUTPUT)]
set pin [get_pins -quiet $env(IRIS_PIN)]
set driver_in [get_pins -quiet $env(IRIS_DRIVER_IN)]
set driver_out [get_pins -quiet $env(IRIS_DRIVER_OUT)]
foreach {name object} [list port $input port $output pin $pin "driver pin" $driver_in \
                         "driver pin" $driver_out] {
  if {$object eq ""} {
    puts "path: $name not found"
    exit 1
  }
}

# Clock the macro from the input through the driver, so the driver's delay reaches QN
create_clock -name path_clock -period $env(IRIS_PERIOD) $input
set_propagated_clock [all_clocks]
set_input_transition $env(IRIS_SLEW) $input
set_load $env(IRIS_LOAD) $output

# Print the driver's delay and the slew at the macro pin
set arcs [get_timing_edges -from $driver_in -to $driver_out]
if {[llength $arcs] != 1} {
  puts "path: [llength $arcs] timing edges from $env(IRIS_DRIVER_IN) to $env(IRIS_DRIVER_OUT)"
  exit 1
}
foreach edge {rise fall} {
  set delay [get_property $arcs delay_max_$edge]
  set slew [get_property $pin slew_max_$edge]
  puts "path driver $edge $delay $slew"
}

# Print the arrival at the output for each edge of the input and of the output, from the
# input's own edge; the clock falls at half its period
foreach from {rise fall} {
  set edge_time [expr {$from eq "rise" ? 0.0 : $env(IRIS_PERIOD) / 2.0}]
  foreach to {rise fall} {
    set ends [find_timing_paths -unconstrained -${from}_from [get_clocks path_clock] \
                -${to}_to $output -path_delay max]
    if {[llength $ends] == 0} {
      puts "path arrival $from $to none"
      continue
    }
    foreach end $ends {
      set last [lindex [get_property $end points] end]
      set name [get_full_name [get_property $last pin]]
      puts "path arrival $from $to $name [expr {[get_property $last arrival] - $edge_time}]"
    }
  }
}
puts "path: done"
