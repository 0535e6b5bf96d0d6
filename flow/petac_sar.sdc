# petac_sar: CLKC at 160 MHz and the port budgets of the SAR loop

set clk_period 6.25

create_clock -name CLKC -period $clk_period [get_ports clk]

# LATCH is CLKC through the gate, forwarded to the comparator. As a clock of
# its own on the port, B and CMP are timed against its routed edges.
# -combinational keeps the enable's register out of its latency.
# The port is then no data endpoint, and the timer infers no gating check
# on the AND: its enable leaves a register on the falling edge, one tree
# level below the gate's clock input, so it changes a clock-to-output after
# CLKC falls at the gate and settles well before it rises.
create_generated_clock -name LATCH -source [get_ports clk] -combinational [get_ports latch]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Clock edges at the pin: the bench's two-inverter driver. Uncertainty:
# the driver's jitter and margin for the tree after routing.
set_clock_transition 0.1 [get_clocks CLKC]
set_clock_uncertainty 0.05 [get_clocks {CLKC LATCH}]

# Loads: the next stage's gate and its wire
set_load 0.010 [all_outputs]                 ;# PFD inverter, comparator clock or PRE_ON buffer
set_load 0.020 [get_ports {b[*]}]            ;# B9's predriver, 12 um of gate
set_input_transition 0.1 [all_inputs]

# Every output but B and LATCH, so that a new port is covered too
set other_outputs {}
foreach port [all_outputs] {
  set name [get_name $port]
  if {$name ne "latch" && ![string match {b\[*} $name]} {
    lappend other_outputs $port
  }
}

# They leave on the falling edge and must settle within the low half of
# CLKC, 1 ns before the next rising edge (the user's register, the PFD's
# clear, the reset switches' booster or the comparator's PRE_ON buffer, with
# its wire). PRE_ON needs no more: the analog side gives it a cycle and a
# half to the first LATCH.
# CODE and VALID change on the same falling edge, and the user samples both
# on CLKC's next rising edge. VALID is no strobe for CODE: routed, it settles
# about 0.3 ns before the code's slowest bit, so only this budget, met by
# both, orders them.
set_output_delay -clock CLKC -max 1.0 $other_outputs
set_output_delay -clock CLKC -min 0.0 $other_outputs

# B: the DAC's one-cycle settling is measured 2.8 ns after the step and must
# be done at the comparator's strobe (cdac_block, bit 5's window), so B has
# to reach the DAC 2.8 ns before LATCH rises.
set_output_delay -clock LATCH -max 2.8 [get_ports {b[*]}]

# B must not move before the comparator's SR latch holds the decision:
# t_decide after LATCH rises, 1.123 ns at slow_hot (comp_block).
set_output_delay -clock LATCH -min -1.123 [get_ports {b[*]}]

# CMP: the SR latch's Q follows LATCH's rise by t_decide, 1.123 ns at
# slow_hot and 0.467 ns at the earliest, fast_hot (comp_block with 5 fF on
# Q), plus 0.1 ns of wire. With the routed pin's 21 fF on Q it is 1.177 ns
# (comp_block), and 1.195 ns for the first decision after PRE_ON turns the
# preamplifier on (comp_settle, slow_hot), both within the budget. The
# falling edge that ends LATCH's high half samples it.
set_input_delay -clock LATCH -max 1.223 [get_ports cmp]
set_input_delay -clock LATCH -min 0.467 [get_ports cmp]

# DONE and EN come from outside CLKC's domain: DONE from the PFD, EN from
# the user. Each enters two synchroniser stages, so only a bound on the wire
# to the first stage matters (a fifth of the period) and no hold check applies.
set async_inputs [get_ports {done en}]
set_input_delay -clock CLKC 0.0 $async_inputs
set_max_delay 1.25 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
