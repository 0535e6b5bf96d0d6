# petac_sar: report_power of the placed netlist under the stimulus' activity
# POWER_DIR, POWER_LIB (the state-dependent copy) and POWER_RC come from
# logic_power.sh.

read_liberty $::env(POWER_LIB)
read_db $::env(POWER_DIR)/placed.odb
create_clock -name CLKC -period 6.25 [get_ports clk]
set_propagated_clock [all_clocks]

# Loads: the next stage's gate and its wire, as in the flow's constraints
set_load 0.010 [all_outputs]
set_load 0.020 [get_ports {b[*]}]

source $::env(POWER_RC)
estimate_parasitics -placement
read_vcd -scope power_tb/dut $::env(POWER_DIR)/activity.vcd
report_power -digits 6 > $::env(POWER_DIR)/power.rpt
