# word clock root
# The tree builder fails on a generated clock at a divider's own output, and
# skips a net that a buffer already drives (CTS-0105), so the flop's clock
# loads move behind an AND gate with both inputs on the divider's output.
set word_net [get_nets ckword]
set word_sinks {}
foreach pin [get_pins -of_objects $word_net] {
  if {[get_property $pin direction] eq "input" && [get_property $pin lib_pin_name] eq "CLK"} {
    lappend word_sinks $pin
  }
}
if {![llength $word_sinks]} {
  error "no register clock pin on the ckword net"
}

set tree [make_net ckword_tree]
make_instance ckword_root [lindex [get_lib_cells */AND2x2_ASAP7_75t_R] 0]
connect_pin $word_net ckword_root/A
connect_pin $word_net ckword_root/B
connect_pin $tree ckword_root/Y
foreach pin $word_sinks {
  disconnect_pin $word_net $pin
  connect_pin $tree $pin
}

read_sdc $::env(KALVEX_SDC)
