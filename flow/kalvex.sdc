current_design kalvex_logic

set ckdiv_period 640
set ckword_period 1280

# clocks
create_clock -name ckdiv -period $ckdiv_period [get_ports ckdiv]

# The word clock is generated on ckword_root, a gate that the flow puts after
# the divider flop (post_synth.tcl), because the tree builder fails on a
# generated clock at a divider's own output. Before that gate exists, the
# synthesised netlist has it on the cell that drives the ckword port.
set word_pin [get_pins -quiet ckword_root/Y]
if {![llength $word_pin]} {
  if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    error "ckword_root is missing from the built netlist"
  }
  set word_pin [get_pins -of_objects [get_nets ckword] -filter "direction == output"]
}
create_generated_clock -name ckword -source [get_ports ckdiv] -divide_by 2 $word_pin

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R [get_ports ckdiv]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs -no_clocks]
set_load 2 [all_outputs]

# demux outputs
# The demux updates dout and eout on ck4, which clk_div inverts into ckdiv, so
# both are launched at the falling edge of ckdiv at the port. The window comes
# from the transistor demux at each corner. KALVEX_CORNER picks one corner's
# row; without it the window spans every row, as the flow repairs both corners
# in one session.
set launch [open [file join $::env(KALVEX_FLOW_DIR) demux_launch.txt]]
set launch_rows {}
while {[gets $launch line] >= 0} {
  if {[regexp {^\s*(#|$)} $line]} continue
  if {[llength $line] != 5} {
    close $launch
    error "demux_launch.txt: row with [llength $line] fields: $line"
  }
  lappend launch_rows $line
}
close $launch

set corner [expr {[info exists ::env(KALVEX_CORNER)] ? $::env(KALVEX_CORNER) : ""}]
set chosen {}
foreach row $launch_rows {
  if {$corner eq "" || [lindex $row 0] eq $corner} { lappend chosen $row }
}
if {![llength $chosen]} {
  error "demux_launch.txt has no row for corner '$corner'"
}
foreach {name column} {dout 1 eout 3} {
  set early {}
  set late {}
  foreach row $chosen {
    lappend early [lindex $row $column]
    lappend late [lindex $row [expr {$column + 1}]]
  }
  set ports [get_ports "$name\[*\]"]
  set_input_delay -clock ckdiv -clock_fall -min [tcl::mathfunc::min {*}$early] $ports
  set_input_delay -clock ckdiv -clock_fall -max [tcl::mathfunc::max {*}$late] $ports
}

# reset
# rstb is asserted asynchronously and released through two flops on ckdiv, so
# it keeps its release bound and has no hold check.
set_input_delay -clock ckdiv -max [expr {0.4 * $ckdiv_period}] [get_ports rstb]
set_input_delay -clock ckdiv -min 0 [get_ports rstb]
set_false_path -hold -from [get_ports rstb]

# register bus, from 20% to 40% of the word period after the word clock edge
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_we}]
set_input_delay -clock ckword -max [expr {0.4 * $ckword_period}] $bus_inputs
set_input_delay -clock ckword -min [expr {0.2 * $ckword_period}] $bus_inputs

# outputs, due 40% of the period before the next edge of their clock
set word_outputs [all_outputs]
set word_outputs [lsearch -all -inline -not -exact $word_outputs [get_ports ckword]]
set_output_delay -clock ckword -max [expr {0.4 * $ckword_period}] $word_outputs
set_output_delay -clock ckword -min 0 $word_outputs
set_output_delay -clock ckdiv -max [expr {0.4 * $ckdiv_period}] [get_ports ckword]
set_output_delay -clock ckdiv -min 0 [get_ports ckword]
