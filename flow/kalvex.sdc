current_design kalvex_logic

set ckdiv_period 640
set ckword_period 1280

# clocks
# Every flop runs on ckdiv or on a gated copy of it. ckword leaves on its
# port as the clock of the register bus and the codes, and clocks no flop
# inside.
create_clock -name ckdiv -period $ckdiv_period [get_ports ckdiv]
create_generated_clock -name ckword -source [get_ports ckdiv] -divide_by 2 [get_ports ckword]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# word registers
# They load only on the edges that raise ckword, through the clock gates or
# through word_en in deser, so paths between them have two ckdiv periods. The
# flops of the reset synchronizer on ckdiv, of the divider and of the two byte
# stages in deser load on every edge and keep single-cycle paths.
set every_edge {^(div_reset|deser\.(ckword|word_en|data_low|data_high|error_low|error_high))\M}
set word_registers {}
set edge_registers 0
foreach register [all_registers -edge_triggered] {
  if {[regexp $every_edge [get_full_name $register]]} {
    incr edge_registers
  } else {
    lappend word_registers $register
  }
}
if {$edge_registers != 36 || [llength $word_registers] < 1000} {
  error "found $edge_registers flops that load on every edge, expected 36, and [llength $word_registers] word registers"
}
set_multicycle_path -setup 2 -from $word_registers -to $word_registers
set_multicycle_path -hold 1 -from $word_registers -to $word_registers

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

# register bus, from 20% to 40% of the word period after the word clock edge,
# captured by word registers one word period later
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_we}]
set_input_delay -clock ckword -max [expr {0.4 * $ckword_period}] $bus_inputs
set_input_delay -clock ckword -min [expr {0.2 * $ckword_period}] $bus_inputs
set_multicycle_path -setup -end 2 -from [get_clocks ckword] -to [get_clocks ckdiv]
set_multicycle_path -hold -end 1 -from [get_clocks ckword] -to [get_clocks ckdiv]

# outputs, due 40% of the period before the next edge of their clock; the
# word registers launch them on the ckdiv edge that raises ckword
set word_outputs [all_outputs]
set word_outputs [lsearch -all -inline -not -exact $word_outputs [get_ports ckword]]
set_output_delay -clock ckword -max [expr {0.4 * $ckword_period}] $word_outputs
set_output_delay -clock ckword -min 0 $word_outputs
set_multicycle_path -setup -start 2 -from [get_clocks ckdiv] -to [get_clocks ckword]
set_multicycle_path -hold -start 1 -from [get_clocks ckdiv] -to [get_clocks ckword]
set_output_delay -clock ckdiv -max [expr {0.4 * $ckdiv_period}] [get_ports ckword]
set_output_delay -clock ckdiv -min 0 [get_ports ckword]
