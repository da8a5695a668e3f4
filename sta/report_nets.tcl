# Net parasitics as OpenSTA reads them

foreach name {IRIS_LIBERTY IRIS_VERILOG IRIS_TOP IRIS_SPEF IRIS_NETS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "report_nets: $name is not set"
    exit 1
  }
}

# Read the libraries and the routed netlist. Message 1212 (a timing group on an output pin
# of the SIMPLE library) is suppressed, as the flow's own liberty_suppressions.tcl does.
suppress_msg 1212
foreach liberty $env(IRIS_LIBERTY) {
  read_liberty $liberty
}
read_verilog $env(IRIS_VERILOG)
link_design $env(IRIS_TOP)

# Report each net's capacitance
read_spef $env(IRIS_SPEF)
foreach name $env(IRIS_NETS) {
  if {[get_nets -quiet $name] eq ""} {
    puts "report_nets: net $name not found"
    exit 1
  }
  report_net -digits 6 $name
}

# Read again with -pin_cap_included, which takes each load's Liberty capacitance back out of
# its SPEF node, so the Elmore delays hold the SPEF's resistors and capacitors alone. The
# delays are kept only by a delay calculation, so one is run before they are asked for.
read_spef -pin_cap_included $env(IRIS_SPEF)
sta::find_delays
foreach name $env(IRIS_NETS) {
  set net [get_nets $name]
  foreach driver [sta::net_driver_pins $net] {
    foreach load [sta::net_load_pins $net] {
      set delay [sta::find_elmore $driver $load rise max]
      puts "elmore $name [get_full_name $driver] [get_full_name $load] $delay"
    }
  }
}
puts "report_nets: done"
