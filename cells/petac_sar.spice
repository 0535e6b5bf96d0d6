* petac_sar: the SAR logic (rtl/petac_sar.sv) in ngspice's d_cosim, between bridges

* Logic delay (second review, case S1): the routed netlist's delays from
* CLKC to B, LATCH and the control lines (flow/run_flow.sh, flow/README.md)
* are 1.16-1.78 ns at the slow corner (1.08 V) and 0.48-0.74 ns at the fast
* one (1.32 V), clock gates included. The logic's model takes 1.6 ns and
* 0.65 ns for every output, and at tt, which the flow does not time, about
* their mean. One delay for all keeps B 3.125 ns ahead of LATCH, 0.2 ns less
* than routed at slow; LATCH itself rises up to 0.18 ns later than modelled,
* which the flow's CMP budget covers (0.36 ns of margin at slow).
.param t_logic = {vdd < 1.14 ? 1.6n : (vdd > 1.26 ? 0.65n : 1.1n)}
.csparam t_logic = {t_logic}

.subckt petac_sar VDD VSS CLKC EN DONE CMP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
+ RST_TOP LATCH PRE_ON ARM_N HIT_EN CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ VALID READY

* Inputs: one threshold at half the corner's supply (vdd is set by signoff),
* taken from VSS; 10 ps from the crossing to the logic.
ain [%vd(CLKC VSS) %vd(EN VSS) %vd(DONE VSS) %vd(CMP VSS)] [d_clk d_en d_done d_cmp] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The logic: one input vector (CLKC EN DONE CMP) and one output vector, most
* significant bit first, in the order of this subcircuit's ports. The wrapper
* petac_sar_cosim sends B5 and RST_TOP inverted, so that the operating point,
* where d_cosim holds every output at 0, is the reset state (RST_TOP 1, B 32):
* the ~ below inverts them back. t_logic from the logic's event to the bridge.
* signoff replaces $ROOT and links the vvp under a lower-case name (ngspice
* lowers sim_args); keep petac_sar out of [library] cells, and run one
* analysis per ngspice process (rtl/README.md).
asar [d_clk d_en d_done d_cmp]
+ [d_b9 d_b8 d_b7 d_b6 ~d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 ~d_rst_top d_latch d_pre_on d_arm_n d_hit_en
+  d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_ready] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/petac_sar_cosim.vvp"] delay={t_logic}

* Outputs: 0 to vdd in 25 ps (10-90% about 20 ps), referred to VSS, ideal
* sources that stand for strong standard-cell buffers: the logic draws no
* supply current here (the power bench adds it from flow/logic_power.sh),
* and a block that needs a real edge buffers these lines itself.
aout [d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_rst_top d_latch d_pre_on d_arm_n d_hit_en
+     d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_ready]
+ [%vd(B9 VSS) %vd(B8 VSS) %vd(B7 VSS) %vd(B6 VSS) %vd(B5 VSS) %vd(B4 VSS) %vd(B3 VSS)
+  %vd(B2 VSS) %vd(B1 VSS) %vd(B0 VSS) %vd(RST_TOP VSS) %vd(LATCH VSS) %vd(PRE_ON VSS) %vd(ARM_N VSS)
+  %vd(HIT_EN VSS) %vd(CODE9 VSS) %vd(CODE8 VSS) %vd(CODE7 VSS) %vd(CODE6 VSS) %vd(CODE5 VSS)
+  %vd(CODE4 VSS) %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)
+  %vd(VALID VSS) %vd(READY VSS)] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=25p t_fall=25p
.ends petac_sar
