# petac_sar: LATCH's delay cell and timing repair, once the clock tree is built

# Left alone, LATCH leaves ahead of B: its gate sits two buffers from clk,
# B's registers a level deeper, each behind an inverter, and B adds its
# clock-to-output, so the DAC got 0.2 ns less than its 2.8 ns. One delay
# cell between the gate and the port's buffer moves the strobe; CMP's half
# cycle pays for it (the flow bench at slow: 0.32 ns left for B, 0.14 ns
# for CMP).
set block [ord::get_db_block]
set port_net [[$block findBTerm latch] getNet]
set gate_net ""
foreach iterm [$port_net getITerms] {
  if {[$iterm isOutputSignal]} {
    foreach input [[$iterm getInst] getITerms] {
      if {[$input isInputSignal]} {
        set gate_net [$input getNet]
      }
    }
  }
}
if {$gate_net eq ""} {
  error "no buffer drives the latch port"
}
insert_buffer -buffer_cell $::env(PETAC_LATCH_DELAY_CELL) -net [$gate_net getName] \
  -buffer_name latch_delay

# The port budgets count from the tree's real latencies: read the SDC again
# with the tree marked as built, then repair setup and hold
set ::clock_tree_built 1
source $::env(PETAC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
