Design review
=============

Each case below is a fault that a review of petac found, worked through a
concrete case: R1 to R9 from the review of the architecture before any
circuit existed, S1 to S3 from the second review of it, D1 to D7 from
the review of the first whole converter, E1 to E7 from the review of
the converter with its model and logic, F1 to F4 from the review of the
converter as built, and G2 from the review of the plan for the drawn DAC
and the array (G1 and G3 to G5 are the array's, not built yet). Each row gives the failing case,
its severity, the fix (or the reason for none) and the bench or test that
covers it. Figures name the run that made them, ``signoff sim
signoff/petac.toml BENCH --corner C`` unless the row says otherwise; an item
that is not built yet stands in signoff/pending.

Severity: *high* breaks a row of the specification, *medium* costs margin or
a case that the specification does not name, *low* is a limitation to state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A transmission gate to VCM = 0.55 V is below threshold at slow_cold;
       the top plates keep 1 to 6 LSB of the previous code.
     - high
     - NMOS reset switches with one bootstrapped gate for both sides, held
       five cycles.
     - cdac_block (reset from 0.3 V off VCM) at every corner, at most 3e-5
       LSB; residue (a ~800-code conversion, then a short one) at slow_cold,
       3e-5 LSB and no code shift.
   * - R2
     - A short-channel NMOS input pair at 0.55 V starves the comparator's
       tail at slow_cold.
     - high
     - Long-channel input pair, Vgs under 0.4 V, tail above 0.15 V.
     - comp_block at every corner: tail 0.213 V, pair Vds 0.209 V, gain 9.1
       at slow_cold; the converter rows at slow_cold.
   * - R3
     - DAC and preamplifier settling do not fit half a 160 MHz cycle near
       the major carries at slow_hot.
     - high
     - Bits 9 to 6 get two cycles each, RC-matched drivers, preamplifier
       bandwidth at least 450 MHz at slow_hot.
     - cdac_block's one-cycle window at every corner (at most 0.049 LSB);
       comp_bandwidth at every corner (473 MHz at slow_cold, the lowest);
       carries at slow_hot: codes 127/128 to 767/768, worst residue at a
       latch 0.038 LSB, every decision right.
   * - R4
     - The bin wraps at the flip-flop's recovery time and the lowest codes
       clip to 0.
     - high
     - Arm flip-flop at the mid tap, stop flip-flop at the end tap; pedestal
       word 32.
     - wrap25 at slow_cold and fast_hot; wrap100 at fast_hot.
   * - R5
     - A hit in the re-arm cycle pumps into a plate still tied to VCM.
     - medium
     - RST_TOP low, preset one cycle later, ARM_N and READY one cycle after
       that.
     - rearm at slow_hot; tests/sar_tb.sv checks the order of the events.
   * - R6
     - The top plates float while armed and leak at fast_hot.
     - medium
     - Refresh (reset and preset) after 256 cycles (1.6 us) without a hit.
       The first cut refreshed after 1024 cycles, and the top plates drifted
       0.78 LSB in 6.2 us at fast_hot (drift, extracted pump); a refresh
       costs ~8 cycles, about 3% of a quiet channel's time.
     - drift at fast_hot (a hit after 1.55 us armed against one after
       ~110 ns, the plates read before each conversion's first LATCH:
       0.21 LSB); tests/sar_tb.sv checks the refresh.
   * - R7
     - Codes are taken while the bias settles after EN or a PCODE change.
     - medium
     - PCODE changes only while EN is low, and after a change or power-up EN
       stays low for t_PCODE = 60 us: the bias runs whether EN is high or low,
       so nothing moves at EN and SETTLE_CYCLES is 2. A count after EN would
       have been ~8000 cycles, and a switch bypassing the filter resistors
       left 8 us of recovery after it opened (scratch run).
     - biasstep at slow_cold: 49.9 us after the worst PCODE step, 49.1 us
       after power-up (limit 60 us); tests/sar_tb.sv toggles EN.
   * - R8
     - Bias-bank and diode noise moves the P source and the N sink together;
       flicker noise is quasi-static over 20 ns.
     - medium
     - Mirror gates RC-filtered near 60 kHz with 15 pF (petac_pump_filter);
       NMOS mirror units and diodes 15 x 3 um.
     - model at each corner (``--samples 0``): the pump's noise at 20 ns 7.8
       to 8.8 ps, the precision row 12.8 to 13.9 ps.
   * - R9
     - About 250 whole-converter transients and 2048 unit capacitors a side
       would run for hours.
     - medium
     - One cap_cmim per bit with the area and perimeter of its units; runs
       in parallel; CLK present only around each hit outside the power bench.
     - .ci/run prints its wall and CPU time; README.md records them.
   * - S1
     - The SAR loop's logic delay is in no budget.
     - medium
     - B and LATCH output delays and the CMP input delay from the analog
       blocks' needs go into the flow, and the routed delays into the
       converter benches' bridges.
     - The flow bench (flow/run_flow.sh): B reaches the DAC 2.8 ns before
       LATCH rises and CMP arrives t_decide (comp_block at slow_hot and
       fast_hot) plus 0.1 ns after it, with a delay cell on LATCH after the
       tree; slack 0.25 ns at slow and 0.08 ns at fast, no route violation.
       The bridges in cells/petac_sar.spice take the routed delays (1.6 ns
       at the slow corners, 0.65 ns at fast_hot).
   * - S2
     - After a long EN low the reset switches' bootstrap capacitor is empty,
       so the first reset is weak.
     - medium
     - After the settling count RST_TOP is low for two cycles
       (BOOST_CYCLES), then the five-cycle reset runs.
     - coldstart at slow_cold (booster empty, plates 0.3 V off VCM): 8e-5
       LSB left after the first reset; tests/sar_tb.sv checks the sequence.
   * - S3
     - A user pairing CODE with the next raw CLK edge is a bin off for hits
       just after an edge.
     - medium
     - STOP port: the stop flip-flop, buffered, with a matching dummy load on
       the hit flip-flop.
     - pfd_block loads STOP as the converter does.
   * - D1
     - A hit whose DONE reaches the logic less than ~10 ns before a refresh
       fires STOP and is never converted.
     - medium
     - HIT_EN, a new output of the logic, blanks new hits for the last five
       armed cycles and READY falls with it; the refresh comes only with no
       DONE seen. The PFD's hit flip-flop takes HIT_EN OR HITQ, so the blank
       never clears a hit already taken.
     - The logic bench sweeps hits across the blank and the refresh edge
       (failures 0); refresh_hit at slow_cold on transistors: every STOP
       gets its code, a hit in the blank raises no STOP; the planted fault
       sar_blank_keeps_hit_en is caught by the logic bench.
   * - D2
     - Reference kickback after a bit-9 step, behind a real reference
       network, leaves ~2 LSB at the next latch.
     - high
     - The interface states the reference network (README.md): at most 1 ohm
       of source resistance, 2 nF of decoupling at each pin and 1 ohm of line.
       Every converter bench drives the references through exactly that.
       10 ohm and 1 nF gave 0.51 LSB, 2 ohm and 2 nF 0.17 LSB.
     - refsettle at slow_hot on the extracted DAC: the worst error at any
       latch 0.059 LSB (limit 0.1; CI run of commit e4514b7).
   * - D3
     - The comparator's input capacitance makes the LSB at the comparator
       ~10% smaller than the DAC's.
     - medium
     - Benches take the LSB from the whole top-plate capacitance (the preset
       step, a bit step or an .ac run with the comparator and pump attached).
       It is 0.593-0.610 mV over the corners; at slow_cold 0.608 mV, since Cu
       grows with the whole array at the wcs capacitor corner.
     - comp_block, cdac_block, comp_offset (3 sigma -3.4 to +2.9 LSB over 30
       samples, limit 5), comp_noise, carries, residue, drift, coldstart.
   * - D4
     - The stop path's delay line follows VDD at ~0.9 ps per mV.
     - medium
     - The logic on its own supply pin VDDD. The PFD's delay line and T_on
       are current ramps from the bias bank's VBD line, each precharged to
       VDD with its capacitor to VDD and detected against VDD, so VDD drops
       out of the swing. 1.26, 2.55, 2.49, 0.73 ps/mV before, 0.40, 0.63,
       0.44, 0.24 after (tt, slow_cold, slow_hot, fast_hot); T_on now meets
       200-400 ps at every corner.
     - ripple at every corner (row supply_ripple: at least 3 mV of VDD noise
       for 2 ps); pfd_block. The ramp sink's noise then gave 2.0-2.6 ps of
       edge jitter (an estimate from .noise), over its 2 ps budget line;
       see E5.
   * - D5
     - The pump loses current at the high PCODEs; bias_ipump misses at
       fast_hot.
     - high
     - Cascode gates that follow IPUMP inside the pump, resized units and
       switches; a bias bank with a cascoded input and gate-switched DAC
       bits. PCODE 4 is the 100 ps setting.
     - pump_current at every corner on the extracted pump (at most 2.7%);
       bias_block at PCODE 5, 22 and 63 at every corner (within 2.7%);
       lsb_pcode63 (at most 10 ps) and lsb_pcode4 (at least 100 ps) at every
       corner.
   * - D6
     - Benches drive the IP from ideal sources with 30 ps edges.
     - medium
     - HIT, CLK and CLKC through a two-inverter driver of kit devices;
       IBIAS from a ~20 Mohm source; the references per D2.
     - Every converter bench (benches/tdc_fixture.inc) and pfd_block.
       pfd_block then showed the turn-on overlap at 163 ps at fast_hot,
       under its 200 ps row; D4's ramps mended it.
   * - D7
     - The logic's power is an estimate.
     - high
     - The power row adds the logic's power from its placed netlist on the
       kit's cells at a 5 MS/s activity (flow/logic_power.sh). It was 465 uW;
       clock gating of six register groups and a buf_1 clock tree brought it
       to 199 uW, and the row still missed (836.5 uW). Then: the comparator's
       preamplifier is biased only through the conversion (the logic's
       PRE_ON, about 44% of the time at 5 MS/s), the bias bank's unused VCASN
       branch is gone, clock trees are built only on the clock and on the two
       gated nets over the kit's fanout limit, and DONE's synchroniser rides
       on the counter's gate, so the sequencer's gate stays shut through the
       armed wait (logic 206 -> 172.8 uW). Part of the saving went into the
       preamplifier's tail for its noise (E2).
     - power at tt (analog blocks and references from the deck, the logic
       from the post script): 752.5 uW, the logic 172.8 uW; comp_turn_on at
       slow_cold (the first decision after the turn-on, right at 0.5 LSB);
       logicbench (PRE_ON on 1.5 cycles before each conversion's first
       LATCH, off outside it).
   * - E1
     - Precision misses at every corner (15.4-16.5 ps); the pump's current
       noise is 12 ps of it at 20 ns.
     - high
     - Taken apart by device, the pump's noise was mostly its gate filters'
       resistors (their kT/C below the pole), the NMOS diode's flicker noise
       and the bias bank, not the output units. The NMOS units, diode and
       copies are now 15 x 3 um (the same W/L, nine times the area) and the
       gate filters 15 pF with 155 kohm. The PMOS units stay 50 x 1 um: a
       longer unit loses current at PCODE 63 at 1.08 V.
     - model at every corner: the pump's part at 20 ns 7.8-8.8 ps (12.2
       before), over a 7 ps aim that the bias bank's floor (5-6 ps) and the
       units' thermal noise rule out; precision 11.8-13.0 ps with E2's
       comparator (the precision row, CI run of commit 8fb8c94); biasstep
       at slow_cold (47 us, t_PCODE 60 us).
   * - E2
     - The comparator's noise estimate is over 0.25 LSB at tt, slow_hot and
       fast_hot (0.25-0.33 LSB).
     - medium
     - A 195 uA tail, paid for by PRE_ON (D7), a 200 um input pair, and gate
       capacitors on the preamplifier's outputs in place of the MIM capacitor:
       gate oxide and the load resistors move oppositely over the corners,
       so the pole spreads 473-595 MHz instead of 570-960 MHz.
     - comp_noise at every corner (0.154-0.241 LSB, rows comp_noise and
       comp_noise_corners, CI run of commit 8fb8c94); comp_block (bandwidth
       at least 473 MHz, decisions
       within 1.123 ns, which the flow's CMP budget now takes); comp_offset
       (3 sigma -3.2/+3.2 LSB over 30 samples).
   * - E3
     - convtime at tt gives 117 on the merged-finger pump netlist and 119 on
       Magic's netlist as extracted.
     - medium
     - The kit's model divides a gate's outer fringe capacitance by its
       finger count, so a device merged into ng fingers lost about 7 fF of
       gate capacitance on each eight-finger switch. layout/reduce_fingers.py
       now merges parallel fingers as copies of one finger (m), term by term
       as Magic extracts them.
     - convtime_magic at tt (row pump_merge_code): the same code on both
       netlists; signoff/petac_pump.toml (DRC, LVS, extraction, the layout
       fault).
   * - E4
     - The DAC's one-cycle settling reads 0.334 LSB at ss, 1.32 V, -20 C (a
       crossing), against 0.25.
     - medium
     - The bottom-plate PMOS drivers to VREFP had their n-well at VDD, so at
       1.32 V they worked against 0.6 V of body bias. Their well is now tied
       to VREFP (a well of their own in layout); their drains never rise more
       than ~8 mV over it.
     - cdac_block at slow_cold with VDD 1.32 V (row
       cdac_one_cycle_settling_hv): -0.051 LSB; doc/crossings.md.
   * - E5
     - The stop edge's jitter is 1.95-2.62 ps against the precision budget's
       2 ps line.
     - low
     - It was the delay-line sink's white channel noise, not its flicker
       noise. The sink is now eight 0.35 x 4 um fingers, about six times as
       dense, on a diode of its own with a 0.4 MHz gate filter; eight times
       as dense left too little drain voltage at slow_hot.
     - model at every corner (jitter_ps 1.32-1.67); pfd_block; ripple at
       every corner (row supply_ripple, now least at slow_hot).
   * - E6
     - CI takes 230 CPU-minutes against the 150 it may take.
     - medium
     - The logic's XSPICE devices cut ngspice's trtol to 1 for the whole
       converter; the converter benches set it back to 3 (xtrtol), which
       gave the same codes and analog figures as 1 (each bench's comment
       names its check), and the codes-only benches run at reltol 5e-4.
     - .ci/run prints its wall and CPU time; README.md gives them.
   * - E7
     - .ci/run does not check for Yosys and OpenROAD, which the flow, the
       reset test and the logic's power need.
     - low
     - It checks them and OpenROAD-flow-scripts' IHP SG13G2 platform before
       any build; OpenSTA runs inside OpenROAD.
     - .ci/run.
   * - F1
     - At slow_hot the comparator's first decision after PRE_ON, at 0.5 LSB,
       took 1.72-1.87 ns against the ~1.5 ns at which the logic samples CMP,
       so the logic took the held Q: at PCODE 63 after ~1.6 us with no hit,
       inputs of 505-511 converted to 512 after an odd code, or 512 went
       missing after an even one. The tail switch kicked VBNC (a 3 uA diode)
       by 46 mV and the preamplifier's outputs sagged.
     - high
     - A canceller on VBNC (a device driven opposite to the tail switch) and
       about 1 pF on VBNC inside the comparator; the benches load CMP with
       the routed pin's 21 fF.
     - comp_settle at slow_hot and slow_cold (row comp_turn_on): Q read
       1.345 ns after the first LATCH after a long PRE_ON low, in both held-Q
       states, right at both corners (first decisions 1.05 and 1.20 ns at slow_hot, 1.03 and 1.18 ns at
       slow_cold, CI run of commit e4514b7); idle512 at
       slow_hot (rows idle512_codes, idle512_straddle): 511.34 LSB after
       code 451 gives 511 and 512.68 LSB after code 452 gives 512 (first
       decisions 1.15 and 1.00 ns, same run). The
       comparator before the canceller gives 512 and 511 on the same bench
       (1.77 and 1.62 ns), its failing case.
   * - F2
     - The carries bench's intervals gave 124/125, 253/254, 510/511 and
       766/767 at slow_hot: no conversion crossed a major carry.
     - medium
     - The deck finds its intervals from two calibration conversions at the
       corner, places each pair about its carry, and fails unless every pair
       straddles it.
     - carries at slow_hot (rows carries_residue, carries_decisions_low,
       carries_decisions_high): codes 127/128, 255/256, 512/511 and 767/768;
       worst latch residue 0.048 LSB, final residues 0.25 to 0.77 LSB (CI run
       of commit e4514b7).
   * - F3
     - comp_block at ff with wcs passives gave 434 MHz against 450, and
       doc/crossings.md showed the comparator before its redesign.
     - medium
     - The preamplifier's tail at 68 units (204 uA), its loads 4% lower and
       the gate capacitors that set its pole at 3.3 um; the crossings rerun
       and recorded.
     - ``make crossings``: doc/crossings.md, every block row met at the five
       crossing corners (comp_block at ff_wcs 468 MHz).
   * - F4
     - VALID rose 1.197 ns after CLKC's falling edge and the slowest CODE bit
       1.499 ns (slow corner, routed), so a register clocked by VALID could
       take the previous code.
     - medium
     - The datasheet states that CODE and VALID are sampled on CLKC's rising
       edge; the flow's SDC holds both to settle at least 1 ns before it.
     - flow at its slow and fast corners (rows flow_slack_slow and
       flow_slack_fast); flow/README.md.
   * - G2
     - A wiring budget of 0.6 fF on every bit line does not bound the MSB
       step: equal coupling on bits 0-8 and none on bit 9 puts the 511 to 512
       step 0.85 LSB off.
     - high
     - Every unit drawn alike (its own via stack down to its bit's Metal1
       line under the plates), so each bit's coupling to its top plate is in
       proportion to its units; the carry sums delta_n - sum(delta_k, k < n)
       printed from the extraction and held under 0.6 fF for n = 6 to 9.
     - signoff run signoff/petac_cdac.toml (row cdac_carry_coupling:
       0.30 fF; row cdac_msb_weight over ten samples: -0.26 to 0.06 LSB;
       faults cdac_bit4_line_metal4, cdac_bit9_unit_on_bit8 and
       cdac_bit9_unit_to_bit8_line caught).
