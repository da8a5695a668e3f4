# Driver loads at boundary pins

foreach name {IRIS_LIBERTY IRIS_VERILOG IRIS_TOP IRIS_SLEW IRIS_PINS} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "dcalc: $name is not set"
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

# Drive each driver from its own port
foreach pin $env(IRIS_PINS) {
  set port [get_ports -quiet in_$pin]
  if {$port eq ""} {
    puts "dcalc: port in_$pin not found"
    exit 1
  }
  set_input_transition $env(IRIS_SLEW) $port
}

# Report each driver's arcs into its boundary pin
foreach pin $env(IRIS_PINS) {
  if {[get_cells -quiet u$pin] eq ""} {
    puts "dcalc: driver u$pin not found"
    exit 1
  }
  puts "dcalc begin $pin"
  report_dcalc -from u$pin/A -to u$pin/Y -digits 6
  puts "dcalc end $pin"
}
puts "dcalc: done"
