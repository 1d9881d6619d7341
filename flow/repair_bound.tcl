# Each repair stops after a fixed number of iterations. A netlist far from
# closure otherwise keeps repair_timing moving for an hour without gain.
if {[info commands repair_timing_unbounded] eq ""} {
  rename repair_timing_helper repair_timing_unbounded
  proc repair_timing_helper {args} {
    repair_timing_unbounded -max_iterations $::env(KALVEX_REPAIR_ITERATIONS) {*}$args
  }
}
