# Design failures

Each design failure met while building petac, with its cause and its fix.
The runs named are `signoff sim signoff/petac.toml BENCH --corner C` unless
said otherwise.

## Wide single fingers lose current in this kit's PSP model
- Seen: the pump's P source delivered 9.6 uA where 88 uA was designed
  (pump_block, tt). A PMOS cascode of W = 80 um in one finger passed a tenth
  of the current of the same width in 5 um fingers.
- Cause: the sg13_lv_pmos model falls off above about 10 um a finger (20 um:
  0.8x, 40 um and more: 0.1x the current per um of 5 um fingers, at L = 0.13,
  0.26 and 1 um; a scratch operating-point run, not kept). The model's stated range is 0.15-10 um.
- Fix: every device of petac has fingers of at most 5 um (ng); the sizing
  tables are swept at W = 5 um.

## PFD: the arm flip-flop's output reached the stop flip-flop too late
- Seen: first cut of petac_pfd (pfd_block, tt): the arm flip-flop's
  clock-to-Q was 0.3 ns against a mid-to-end gap of 0.34 ns, leaving almost
  no time before the stop flip-flop samples it; the turn-on overlap was
  0.53 ns against 0.25 ns planned.
- Cause: a flip-flop of minimum devices with a series-PMOS NOR on its rising
  path, and a DONE flip-flop whose own clock-to-Q added to T_on.
- Fix: faster flip-flop (wider slave path and NOR, weak keepers), an end tap
  twice the arm flip-flop's clock-to-Q after the mid tap (0.46 ns at tt,
  0.69 ns at slow_hot), DONE held in a NAND set-reset latch: T_on 0.23 ns at
  tt, 0.37 ns at the slow corners.

## CDAC: the one-cycle bits settled too slowly at slow_cold
- Seen: with every driver scaled 2^(k-9) from the MSB's, a step settled to
  6.6 LSB after 2.8 ns at slow_cold (cdac_block).
- Cause: bit 6's clearing step and bit 5's own step both fall in bit 5's
  single 3.1 ns window, and the slow_cold drivers have tau ~0.76 ns.
- Fix: bits 6..0 drivers 2.5x the plain scaling (bits 9..7 keep it: they
  settle over two cycles). Now 0.04 LSB at slow_cold, 0.009 at slow_hot.

## CDAC: one-cycle settling 0.33 LSB at ss, 1.32 V, -20 C
- Seen: cdac_block's bit5_settle_err_lsb read 0.334 LSB at the crossing
  slow_cold_hv (ss, 1.32 V, -20 C, wcs passives; make crossings), against
  -0.02 at slow_cold (1.08 V) and -0.04 to -0.05 at every other corner and
  crossing.
- Cause: the bottom-plate PMOS drivers to VREFP had their n-well at VDD.
  Their source sits at VREFP (0.725 V), so the well was 0.6 V above it at
  1.32 V and 0.36 V at 1.08 V, and at ss and -20 C the body effect took
  their current from 9.7 to 7.0 uA/um at Vsd 0.35 V (a scratch
  operating-point run; 15.3 uA/um with the well at the source). Waveforms
  of the step (a scratch copy of the bench) showed bit 6's P plate and
  bit 5's N plate, both rising through these PMOS, 118 mV short of VREFP
  1.25 ns after the step against 77 mV at slow_cold, and the plates held at
  VREFP (bits 9 and 7 on the P side, 640 units) still 0.74 mV above it at
  the measuring instant, dragged up by the rising top plate. Those plates
  alone account for the top plates' 0.31 and 0.11 mV off their settled
  values, the 0.2 mV (0.33 LSB) of the figure. LATCH was low from the step
  to that instant; the comparator's input charge was not the cause.
- Fix: the PMOS drivers in a well of their own tied to VREFP. cdac_block
  (signoff sim, commit 78d702f) gives -0.051 LSB at slow_cold_hv and
  -0.040 to -0.061 LSB at the four corners and the other crossings. The row
  cdac_one_cycle_settling_hv holds the case at slow_cold with vdd = 1.32 V
  (it read 0.334 LSB, missed, with the well at VDD).

## Bias: IPUMP 20% high from unequal drain voltages
- Seen: IPUMP 26.5 uA at PCODE 22 (22 designed), bias_block at tt.
- Cause: the PMOS DAC units sat at Vsd ~0.85 V against the reference
  diode's 0.44 V, and the NMOS copy of the input current at Vds 0.7 V
  against the input diode's 0.35 V; at these low current densities the
  devices' output conductance moves the current by 10-16%.
- Fix: a wide-swing PMOS reference (gate from the top of its cascode, the
  cascodes gated by VCASP as in every DAC bit) and a self-cascoded NMOS input
  pair and copies. A first fix that cascoded the NMOS copy from VCASN gave
  the bank a zero-current state (VCASN is fed from the reference it
  enabled) and starved it at slow_cold (IPUMP 12 uA): replaced. Now
  22.3-23.1 uA at all four corners.

## Comparator: a memory from the SR latch's load
- Seen: the comparator repeated its last decision for inputs down to -5 mV
  (comp_block, first cut).
- Cause: a NAND SR latch wired straight onto the StrongARM outputs; its held
  state changed the gate load on the two outputs.
- Fix: equal inverters on both outputs, then a NOR SR latch.

## Comparator: offset sigma 1.7 mV
- Seen: 5 mismatch samples of comp_block gave sigma 1.7 mV (the budget: 3 sigma
  under 3.2 mV).
- Cause: minimum-length cross-coupled NMOS in the latch, and little gain
  before regeneration with a strong latch tail.
- Fix: cross-coupled NMOS at L = 0.26 um, a weaker latch tail, latch inputs
  8/0.5 um, more preamplifier gain from cascodes. Sigma now ~0.9 mV (46 seeds
  of comp_offset.sp by hand, 5 samples of comp_block).

## Comparator: bandwidth set by the input pair's drain capacitance
- Seen: 440-470 MHz at the slow corners (the budget: at least 450 MHz).
- Cause: the wide long-channel pair loaded the output nodes directly.
- Fix: cascodes on the pair; the bandwidth is then set on purpose by a 7 fF
  capacitor between the outputs (noise).

## Comparator: cascode bias squeezed the pair at fast_hot
- Seen: the input pair at 0.08 V Vds, gain 4.5, at fast_hot.
- Cause: cascode gates from two stacked diodes to ground; the tail node moves
  opposite to the diodes' threshold.
- Fix: the cascode bias is taken from the tail node (a replica device and
  60 kohm into the tail): the pair keeps 0.17-0.19 V at every corner.

## SAR in d_cosim: outputs at 0 through the operating point
- Seen: d_cosim holds every output at 0 until the logic runs, which would
  leave RST_TOP low and the top plates floating at the operating point.
- Fix: the wrapper sends B5 and RST_TOP inverted and the subcircuit inverts
  them back, so the operating point is the reset state (RST_TOP 1, B = 32).
  Related tool facts, recorded in rtl/README.md: d_cosim cannot restart
  Icarus after a first analysis (one analysis a deck), and ngspice lowers the
  case of sim_args (signoff links the file into the run folder).

## Converter benches too slow for CI (review R9)
- Seen: the first convtime run took 13.7 minutes for 470 ns (one
  conversion), with CLK running throughout and a 10 ps maximum step.
- Cause: ~390 PSP devices cost ~9 ms a time point; the 10 ps step alone
  forced 47,000 points, and every CLK edge rippled through the PFD's 14-stage
  delay line.
- Fix: maximum step 500 ps with trapezoidal integration and KLU (the
  top-plate differential moved by 20 uV, 0.03 LSB, against the 10 ps gear
  run; same code), CLK present only for four cycles around each hit outside
  the power bench, and the hits in one deck spaced by the conversion time.
  convtime now takes 73 s at tt; the whole `signoff run` ~23 minutes on 8
  cores.

## The planted turn-on fault is not caught by the deadzone bench
- Seen: with the turn-on delay bypassed (tests/faults/pfd_no_turn_on_delay),
  the deadzone codes at tt were 74, 77, 79, 81, 83: still rising by ~2 LSB.
- Cause: in this PFD the stop comes from the end tap of the CLK delay line,
  so every interval is at least ~0.7 ns; the U pulse never gets short, and
  a shorter overlap only removes the same charge from every conversion.
- Not a design fix: the fault stays planted against no_dead_zone and is
  listed as a miss in signoff/pending; the PFD's own turn-on row (T_on at
  least 0.2 ns) catches the same patch (172 ps with it, 233 ps without).

## PFD: the turn-on overlap spreads more than its window
- Seen: T_on 163 ps at fast_hot, 233 ps at tt, 366 ps at slow_cold and
  slow_hot (pfd_block at each corner), against the row's 200 to 400 ps.
- Cause: T_on is a chain of gates (NAND, two inverters, the set-reset latch,
  the output gates), whose delay spreads 2.2x over the corners; the window
  allows 2x.
- Attempts: (1) the gate chain alone, as above. (2) An RC of rppd
  (6 kohm) and cap_cmim (41 fF) between the two delay inverters: 434, 611
  and 968 ps at fast_hot, tt and slow_cold. (3) The same with a 4 kohm
  resistor and a 4x first inverter: 348, 484 and 749 ps. The RC alone
  spreads 1.45x (137 to 199 ps with an ideal drive, a scratch run), but the
  inverter after it, fed a slow ramp, added a gate-like delay that spread as
  much as the gates. Reverted to (1).
- Fix, attempt (4): T_on as a current ramp. RT is precharged to VDD and
  falls at 20 uA from the bias bank's VBD line (a local dense sink, VBT)
  once hit and stop are both set; a detector NMOS lets go at about 0.6 V
  against an 80 uA load that only conducts once STOP is set. T_on is 260,
  291, 288 and 340 ps at tt, slow_cold, slow_hot and fast_hot (pfd_block),
  a 1.3x spread. The first sink of this kind, L = 4 um above the switches,
  kicked VBD and left RT at 1.68 V (1.8 ns); a short L = 1 um copy of the
  long diode spread 0.5x to 1.85x over the corners.

## PFD delay line: a current-starved inverter follows VDD (review D4)
- Seen: the old delay line moved the pump's interval by 1.26, 2.55, 2.49
  and 0.73 ps per mV of VDD (ripple at tt, slow_cold, slow_hot, fast_hot,
  on the PFD of commit cfeac4f).
- Cause: a starved stage's delay is C VDD / 2 I, so it follows VDD
  one-for-one, and every plain gate after a slow ramp adds about 1% per 1%
  of supply. A switched sink charged the nodes below each ramp from VDD at
  every start (-0.22 to -0.46 ps/mV a stage, a scratch run at tt), and
  cascodes under the ramps ran out of headroom at slow_cold (-0.84 ps/mV).
  A ramp-driven detector into a VDD/2 inverter gave -0.6 ps per 10 mV (tt).
- Fix: one always-running 20 uA sink (two VBD units, no cascode) steered
  into VDD while CLK is low, then out of the first ramp, then out of the
  second; each ramp precharged to VDD with its capacitor to VDD and
  detected by a PMOS from VDD, so VDD drops out of the swing; each tap a
  threshold inverter against a VBP pull-up with regenerative feedback.
  0.40, 0.63, 0.44 and 0.24 ps/mV at the four corners (ripple).
- Left: the sink's noise gave 2.0-2.6 ps RMS of stop-edge jitter
  (pfd_jitter, an estimate from .noise), over the precision budget's 2 ps
  line: see the next entry.

## PFD delay line: the stop edge's jitter over its 2 ps line (review D4)
- Seen: 2.21, 2.62, 2.50 and 1.95 ps RMS at tt, slow_cold, slow_hot and
  fast_hot (model, jitter_ps), against the precision budget's 2 ps.
- Cause: the channel noise of the line's 20 uA sink, integrated by the
  ramps over the ~1.15 ns from the CLK edge to the end tap. Its spectrum
  (the deck's replica, tt) is 1.6-2.1 pA/rtHz from 30 MHz to 1 GHz and
  rises above; 70% of the variance lies above 30 MHz, ~2% is flicker
  noise. Two copies of the VBD diode run at gm/I ~10 (12 at slow_cold), and
  that noise follows gm. The same sink with a noiseless gate still gave
  2.43 ps (a scratch copy of the replica, tt).
- Not adopted (scratch copies of the replica at the model's windows):
  (1) a resistor under the sink and under its diode, fed from VBP: the
  sink's Cgs shunts the resistor above ~100 MHz, so the noise in the ramp's
  band stays (2.35-2.45 ps, tt); (2) a dense sink fed from VBP's 1 um2
  devices: 2.7 times the flicker noise at 1 kHz, 1.84 ps at tt and 2.24 at
  slow_cold. In the cell (pfd_jitter, a scratch run as the model runs it):
  (3) a dense diode of one 0.15 um finger: narrow-width threshold, 0.87 V
  of gate at slow_hot, which left its PMOS feed out of saturation: 16.4 uA
  and 1.94 ps at slow_hot; (4) the diode as two 0.25 um fingers in series
  but a PMOS feed of W/L 1/8: |Vgs| 0.88 V at slow_hot left its NMOS copy
  0.20 V, 17.6 uA and 1.78 ps; (5) the sink eight times as dense (eight 0.25/4 um fingers, gm/I 3.8
  against 10.3 at tt): 1.36, 1.55, 1.56 and 1.21 ps (model), but at
  slow_hot its Vdsat (0.49 V) passed its drain (0.42-0.45 V), which follows
  VDD through the steering switches: 0.97 ps/mV, 2.06 mV for 2 ps (ripple).
- Fix: the sink about six times as dense (eight 0.35/4 um fingers, gm/I 4.5
  against 10.3 at tt), biased by its own diode (two fingers in series) fed
  ~1.3 uA from VBD through a 4/8 um PMOS mirror, behind a ~0.4 MHz RC
  (petac_pfd_sink); the model's replica is that subcircuit. Jitter 1.46,
  1.64, 1.67 and 1.32 ps at tt, slow_cold, slow_hot and fast_hot (model,
  --samples 0). VDD noise for 2 ps: 10.2, 5.53, 3.47 and 17.4 mV (ripple;
  5.06, 3.22, 4.54 and 8.49 before), so slow_hot is now the most sensitive
  corner. The PFD's power +2.7 uW at tt (a scratch copy of pfd_block with
  the PFD on its own supply: 97.8 -> 100.5 uW). pfd_block's rows hold at
  every corner (mid-to-end ratio 2.15 at slow_hot, 2.13 before).

## Logic: power 4.6 times the estimate (review D7)
- Seen: 465 uW at tt and 5 MS/s (flow/logic_power.sh: the placed netlist
  with its clock tree, Icarus activity, OpenSTA), against 50 uW in the first
  power budget (an early estimate, before the logic existed) and ~100 uW in
  review D7; with the analog blocks the power row would read about 1100 uW
  against 800.
- Cause: every register is clocked every cycle at 160 MHz, through a tree
  of 12 buffers, and each falling-edge register gets its own clock inverter
  (the kit has no falling-edge flip-flop): registers 222 uW, clock network
  207 uW.
- Fix: in the RTL (see the entry below or signoff/pending).

## Logic: a clock tree on every gated net (review D7)
- Seen: 206 uW at tt and 5 MS/s after clock gating (flow/logic_power.sh),
  101 uW of it the clock network: 3 tree buffers on clk, 4 delay buffers
  before the gates and 3 buffers on each of the six gated nets. The
  registers took 71 uW, the state bit, READY, VALID and PRE_ON clocked in
  every armed cycle among them.
- Cause: CTS builds an H-tree of at least three buffers on every clock net
  it finds, gated nets of 4 to 7 pins included, and balances the gates'
  latencies with delay buffers that run at 160 MHz. The sequencer's group
  was clocked through the armed wait only for DONE's synchroniser, which
  shared its gate.
- Fix: trees only on clk and on the two gated nets over Liberty's fanout
  limit of 8 (config.mk's CTS_ARGS, power_place.tcl): 181.1 uW. DONE's
  synchroniser on the counter's gate, which runs in every armed and reset
  cycle, and the sequencer's gate open in the armed wait only with DONE's
  first stage high, at the blank and at the refresh: 172.8 uW. Flow bench:
  no violation, slack 0.271 ns at slow and 0.085 ns at fast.
- Tried: a tree on clk alone read 173.2 uW with the earlier RTL, but B's
  and the code's gates then drove 11 and 10 pins, over the limit of 8. With
  it the smaller delay cell on LATCH (dlygate4sd1) kept B's margin at
  0.248 ns; with B's tree back it left 0.012 ns at slow, so dlygate4sd3
  stays. A second gate for half of B in place of its tree gave 172.2 uW,
  no better.

## Logic: plain gates in place of the clock gates and inverters
- Seen: a NAND on each falling-edge group (its registers then rising-edge
  ones with no inverter each) and an AND on the synchronisers: the logic
  bench failed 3 checks, LATCH pulsing as EN fell mid-conversion. With
  LATCH through an integrated gate again the power read 212.7 uW at tt,
  not less than 206.
- Cause: with no latch in the gate, the enable's pulse as EN's reset moves
  B and the state at different times reaches the clock. And an enable
  decoded from registers clocked through the same plain gate closes a loop
  through it, which OpenSTA breaks: the activity of that gated net was not
  propagated, and its net, tree and registers were charged at the full
  clock rate (769 transitions in the VCD, read as 1537).
- Fix: not kept; the integrated gates stay, and most of the trees went
  instead (entry above).

## Logic flow: B missed its 2.8 ns ahead of LATCH (second review, S1)
- Seen: in the first routed run B reached the DAC 0.22 ns late at the slow
  corner.
- Cause: the LATCH gate sits two tree levels from the clock pin, B's
  registers three levels and an inverter down, plus their clock-to-output.
- Fix: a delay cell (sg13g2_dlygate4sd3_1) between the gate and LATCH's
  port after the tree is built, and 0.3 ns of setup margin for the repair
  (flow/post_cts.tcl): slack 0.144 ns at slow, 0.066 ns at fast. With 50%
  utilisation and pins on two edges only, detailed routing also lost a
  Metal3 spacing violation that had survived 19 iterations.

## Model: the plates' map is not linear far from the threshold
- Seen: bit weights taken as single steps from the reset (dac deck, tt)
  gave bit 9 at 524 LSB against 512, an 8 LSB error at the MSB that
  cdac_block's bit-9 row (within 0.31 LSB) does not show.
- Cause: the comparator's input capacitance changes with the plate voltage,
  so a step far from VCM reads about 2% large; the SAR decides only at the
  threshold, where the map is the small-signal one.
- Fix: the model takes each weight from its carry step at the threshold
  (reset at 2^k - 1, then 2^k) and maps the charge deck's far-off readings
  through a polynomial fitted to a walk over large words
  (model/blocks.py). Bit 9 then reads 512.04 LSB.

## Model: the pump's bias noise takes the precision over 15 ps
- Seen: precision 17.5 ps at tt, worst at 20 ns, of which the pump's noise
  is 14.4 ps (model, tt, .noise integrated from 1 Hz).
- Cause: flicker noise below the gate filters' 100 kHz pole reaches every
  pump output coherently. With IPUMP from an ideal source the pump's own
  part is 2.2e-16 A2/Hz at 1 Hz of 7.3e-16 (a scratch .noise run); the rest
  is the bias bank's reference and input chain, common to every DAC unit.
- Attempt (1): the bank's PMOS reference and DAC units at L = 2 um
  (4 x 2 um a unit) and its NMOS input chain at 8 x 4 um: the pump's noise
  at 20 ns 12.1 ps, precision 15.7 ps at tt and 16.5 ps at slow_hot (model).
  Larger still (8 x 4 um PMOS units) gave 11.7 ps (a scratch .noise run).
- Attempts (2) and (3): the gate filters' resistors two and five times
  longer (poles at 50 and 20 kHz), on top of (1), in scratch runs of the
  model bench at tt: the pump's noise 11.9 and 11.6 ps, precision 15.75 and
  15.51 ps. Not adopted: t_PCODE would grow in proportion, for little gain.
- What was left was found with the per-device parts of the pump's .noise
  (ngspice's noise contributions, each integrated with the 20 ns window;
  scratch runs at tt): the gate filters' resistors 6.7 and 4.6 ps, the NMOS
  diode's flicker noise 4.9 ps, the bias bank 5.1 ps, the PMOS output
  units' thermal noise 3.2 ps. Below its pole a gate line carries its
  resistor's thermal noise as kT/C (45 uV RMS on 2 pF) whatever R is, which
  is why the longer resistors of (2) and (3) did not help.
- Fix: NMOS units and diodes 15 x 3 um (9x the gate area at the same W/L),
  and the gate filters 15 pF with 155 kohm (settling after the largest
  PCODE step 47.2 us at slow_cold, against 49.9 us before): the pump's
  noise at 20 ns 8.0, 8.8, 8.0 and 7.8 ps, the precision 13.2, 13.3,
  13.9 and 12.8 ps at tt, slow_cold, slow_hot and fast_hot (model, extracted
  pump).

## Pump: its noise stays over 7 ps at 20 ns
- Seen: with the units and filters above, the pump's noise at 20 ns is 8.0
  to 8.8 ps over the corners (model), against the 7 ps that the precision
  budget gives it.
- Cause: two parts the pump's sizes cannot move. The bias bank's IPUMP
  noise below the filters' pole is 5.0 ps at tt and 6.1 ps at slow_cold
  (its reference's flicker noise, and at slow_cold the thermal noise of the
  DAC bits' gate switches XTP, 3.6 ps alone), and the output units' thermal
  noise, about 3.8 ps, is set by their gm/Id, which the headroom at 1.08 V
  fixes (scratch .noise runs, per-device parts).
- Attempt (1): NMOS units 10 x 4 um (W/L 2.5, lower gm/Id) with PMOS units
  25 x 2 um: 7.3 ps at tt, 8.5 ps at slow_cold, but IPUMP rose to 0.72 V at
  PCODE 63, slow_hot, and the P source lost 13.4% there (pump_block
  --schematic, limit 10%). Not adopted.
- Attempt (2): PMOS units 50 x 2 um (W/L 25): 7.4 to 7.7 ps at tt, but the
  same starving of the P source at PCODE 63 (its Vsd is 0.22 V at
  slow_hot with W/L = 50, just its Vdsat). Not adopted.
- Attempt (3): the filters at 18 pF (110 x 110 um each): 7.8 ps at tt and
  8.6 ps at slow_cold, for twice the capacitor area. Not adopted.
- Left: the bias bank's part (its DAC bits' gate switches and reference),
  and a wider PMOS cascode that would give the PMOS units the Vsd for a
  lower gm/Id.

## Pump layout: a near-square drawing stalls the bias-step bench
- Seen: the pump redrawn with its NMOS and PMOS mirror units in two
  common-centroid rows each, back to back on their rails (116 x 105 um,
  12,171 um2 against 157 x 86 um and 13,454 um2), passed DRC, LVS, the pump
  rows and the planted fault (`signoff run signoff/petac_pump.toml`), but
  biasstep at slow_cold on its extraction ran for over 20 minutes against
  25 s, and 3 us of it took 62 s against 8 s.
- Cause: in the copy held at PCODE 63, VCP sits at 0.139 V (the VCP diode
  carries 32 uA and XMNQ is deep in triode), and its value jitters by about
  50 uV from one time point to the next, so the timestep stays near 5 ns
  from the start, before any PCODE step. The two drawings give the same
  waveforms; which one trips the step control depends on small parasitic
  capacitors (with the one-row drawing's capacitors, 3 us took 19 s).
- Not adopted: the one-row drawing stays. The fix is a VCP diode sized for
  PCODE 63 at slow_cold, so that VCP does not sit at 0.14 V, before the
  drawing is folded again.

## Merged pump netlist: convtime 2 LSB from Magic's own
- Seen: convtime's code at tt was 117 on the merged netlist that the
  converter benches simulate and 119 on Magic's netlist as extracted, finger
  by finger (old drawing; 122 and 124 on the new one, convtime_magic), with
  DC currents equal.
- Cause: the kit divides the outer fringe capacitance per gate width by ng
  (cfrw = 2e-16/ng in sg13g2_moslv_parm.lib), so a device of ng fingers has
  one finger's fringe capacitance in all, where Magic's fingers (ng = 1)
  have one each. Merged into ng = 8, a steering switch lost 7 fF of gate
  capacitance (AC run of its fingers against the merged device), and the
  plates lagged by 1.1 mV at the U edge in a pump-only transient.
- Fix: layout/reduce_fingers.py merges parallel fingers as m copies of
  their average finger (ng = 1), which is Magic's netlist term by term: the
  pump-only transient agrees to 0.00 mV, and convtime reads 124 on both.
  The convtime_magic bench and its pump_merge_code row keep the two within
  1 LSB at tt.

## CI over its CPU budget with the model and the logic
- Seen: with the model, the agreement bench, the logic's benches and flow,
  the ripple bench and the D1 converter bench, CI took 196.5 CPU-minutes
  (2105 s wall on 8 cores, commit 50f415c) against 180.
- Cause: the agreement bench's sixteen transistor conversions at four
  corners are the largest part (about 30 s of CPU a conversion), then the
  model's mismatch samples, each with its own charge transient, run ten
  times (five for the DNL row, five more under the planted DAC fault).
- Fix: the agreement conversions and the codes-only converter benches at
  reltol 1e-3 (the agreement's sixteen codes at tt the same as at 5e-4, 19%
  less CPU); a model mismatch sample simulates its DAC only and takes a
  straight pump transfer, since its DNL after gain trim is the DAC's
  (0.13995 against 0.13992 LSB with the full transfer, tt sample 5);
  gain_fine, gain_coarse and ripple only at the corners where their rows
  bind. comp_offset over 20 mismatch samples instead of 30 was tried and
  reverted: its 3 sigma read 5.13 LSB against 5 (4.56 over 30 samples), so
  CI failed (commit 051edf1). See the README for the run that followed.

## Comparator: the PRE_ON buffer drove the cascode bias's mirror
- Seen: first cut of the switched preamplifier (comp_block, tt): the
  comparator drew 272 uA against 158, the pair's Vds read 0.38 V against
  0.20 V, and vcas sat at 1.19 V (a hand operating-point run).
- Cause: the PRE_ON buffer's inner node was named pb, the gate node of the
  cascode bias's PMOS mirror, so its inverter drove that gate.
- Fix: the buffer's node renamed pnb; the figures came back (158 uA, 0.20 V).

## Comparator: tail fingers wider than the bias diode's
- Seen: with the VBNC diode cut from 10 to 3 uA as a 1.2u/1u device and the
  tail still of 4u/1u fingers at the same current density, comp_block at
  slow_cold gave a gain of 11.2 against 9.3 and 195 uA of supply against
  about 160.
- Cause: at 1.2 um the diode's threshold is not a 4 um finger's, so the
  width ratio no longer sets the tail current.
- Fix: the tail is 52 fingers of the diode's own 1.2 um, the keep-alive one
  finger, the cascode bias half a finger (comp_block: 174 uA at slow_cold,
  tail and latch).

## Comparator noise over its limit at the hot corners
- Seen: comp_noise 0.251, 0.287 and 0.329 LSB at tt, slow_hot and fast_hot
  (limit 0.25), with a 120 uA tail drawn all the time (CI run of 13e560b).
- Cause: the preamplifier's thermal noise over its own pole is most of it,
  and it grows as the square root of pole over gm. The pole was set by a
  MIM capacitor and rppd loads, which both fall at bcs: 958 MHz at fast_hot
  against 568 MHz at slow_cold, where the 450 MHz limit binds.
- Fix so far: the tail switched by PRE_ON, so that 156 uA costs less than
  120 uA did; the bias bank's VBNC diode at 3 uA, VCASP's at 5 uA and the
  comparator's cascode bias at 1.5 uA to pay for it; the MIM capacitor
  replaced by gate capacitors, whose oxide goes the other way over the
  corners (pole 486-628 MHz). comp_noise 0.207 tt, 0.169 slow_cold, 0.247
  slow_hot, 0.267 fast_hot; power 759.5 uW at tt.
- Fix: with the logic's power cut (172.8 uW), the tail went to 195 uA (65
  fingers) and the gate capacitors to 3.4 um: comp_noise 0.187, 0.154, 0.225
  and 0.241 LSB, pole 473-595 MHz, t_decide 1.123 ns at slow_hot, which the
  flow's CMP budget now takes; power 752.5 uW at tt (CI run of commit
  8fb8c94). The same tail with 34.8 um loads and 3.7 um capacitors gave
  0.236 LSB at fast_hot but 449 MHz at slow_cold; with 27.8 um loads the
  preamplifier's gain fell and the latch's share rose (0.269 LSB).
- Tried and not kept (comp_noise and comp_block, or hand .ac/.noise runs of
  the preamplifier alone): capacitors on the StrongARM's X and Y to lengthen
  its integration (fast_hot 0.272 to 0.270, and t_decide at slow_hot 1.135
  ns against the 1.105 ns CMP budget in flow/petac_sar.sdc); a 256 um input
  pair (0.2715 against 0.272 at the same bandwidth, LSB down 3%); PMOS gate
  capacitors to VDD biased near threshold (their spread overshoots, and
  their channel noise adds: 126 uV at a 290 MHz pole); NMOS gate capacitors
  to the tail node (spread 1.29 against 1.32).
- Left: fast_hot misses by 7%. About 25% more tail current at the same
  bandwidth would meet it, some 20 uW at tt over the 760 uW target (under
  the 800 uW limit).

## Armed drift read 2 LSB once the preamplifier was switched
- Seen: the drift bench read 2.04 LSB at fast_hot against 0.25 (CI run of
  commit 5694461), while the codes after a short and a long wait were the
  same (125 and 125).
- Cause: while armed, PRE_ON is low and the preamplifier carries only its
  3 uA keep-alive, so the input device on the lower plate is off and its
  drain floats up (0.90 to 1.17 V over the wait), pulling that plate up by
  ~1.3 mV through the gate-drain capacitance. PRE_ON brings the drain, and
  with it the plate, back before the first LATCH, so the conversion does
  not see it. The bench read the plates while armed. With PRE_ON held high
  the plates moved 0.31 LSB.
- Tried: a switch between the two drains while PRE_ON is low, to hold the
  floating one: 0.65 LSB on the plates while armed, but the turn-on then
  kicked the plates by several LSB and the two codes differed by 2. Not
  kept.
- Fix: the bench reads the plates where the comparator sees them, just
  before each conversion's first LATCH, B's against A's (0.21 LSB at
  fast_hot, drift), and prints the armed displacement beside it.

## Model agreement down to its limit at tt and fast_hot
- Seen: with the switched preamplifier and the redrawn pump the model reads
  1 to 2 LSB above the transistor codes from 13 to 20 ns at tt and
  fast_hot (agreement, CI run of commit 8fb8c94: 2 LSB, the row's limit;
  1 LSB at the slow corners).
- Likely cause: in the converter the pump charges the plates while the
  preamplifier is off, when the input pair adds less capacitance, so the
  plates swing further and the pump droops more; the model's charge deck
  keeps the preamplifier on.
- Tried: the charge deck with PRE_ON low while the pump charges and high
  1 ns after the stop edge, read 5 ns later: 30 and 38 LSB at tt and
  fast_hot (agreement), the plates still moving at the read-out. Not kept.
- Left: the charge deck needs a read-out after PRE_ON has settled, which its
  80 ns event spacing does not leave at 20 ns; the row is met as it stands.

## Drawn DAC: the middle columns' lines coupled by their length
- Seen: on the first extracted array (TopMetal2 strap over every column, a
  TopVia2 on each unit, Metal3 lines under the plates) a top plate coupled
  0.275 fF to each unit's own bottom plate, and 0.1-0.2 fF more to each
  line of the middle columns (bits 0-5), whatever its weight: carry sums
  -1.2 fF at n = 6, 7, 8 (Magic on the array alone, the carry script's sums).
- Cause: Magic couples a TopVia2 to a line below it through every shield,
  Metal4 and Metal5 planes included (a 16 um line beside a column of
  TopVia2s: 23 aF with them, none without), about 6 aF a row; and it counts
  no shield in a MIM's Metal5, so a line under other bits' units also sees
  their top plates.
- Fix: the top plates on a TopMetal1 mesh with no TopVia2 in the array, and
  a Metal4 VSS plane over the lines with a hole only at each unit's own via
  (0.17 fF worst carry on the array alone).

## Drawn DAC: the units beside the ring coupled differently
- Seen: with the ring's top plates on VSS, each unit beside the ring
  columns coupled 13.6 aF less to its top plate than the inner ones, all of
  it on bit 9 (the outer columns): -0.87 fF on carry 9. With the ring's
  plates on the top plate's net, the outer columns' lines coupled 0.8 fF
  more, through the gap between the ring's Metal5 and the Metal4 plane.
- Fix: the ring's MIMs have both plates on the top plate's net (shorted,
  dropped by LVS), its Metal5 one band, and the Metal4 plane runs under the
  ring too: every unit then couples 384 aF, the same to 0.1 aF. The band
  over Metal4 adds about 117 fF from each top plate to VSS.

## Model agreement: the charge was taken with the preamplifier on and read far off balance
- Seen: agreement 2 LSB at tt and fast_hot (tt: mean +0.44 LSB, the model
  high from 13.5 ns). A scratch copy of the agreement's conversions that
  saved the plates (tt, seven intervals, reltol 1e-4) gave the transistor's
  plates less the model's at the last decisions: +0.76 LSB at 0.5 ns, +0.87
  at 5.7 ns, +0.26 at 10.9 ns, falling to -1.26 LSB at 20 ns.
- Cause, two parts of about 1 LSB each (scratch copies of the charge deck
  at tt, the plates read within an LSB of the threshold unless said):
  (1) PRE_ON. With the preamplifier off while the pump charges, as in the
  converter, the plates end +0.94, +0.68, 0.00 and -0.59 LSB from where
  they end with it on, at 0.5, 5, 12 and 20 ns: about 0.2% of where they
  stand at word 512 after the charge, nothing where they end near balance.
  Without the biased input pair's gate capacitance the same charge moves
  them about 11% further (at 0.5 ns, 447 against 402 LSB-equivalent at
  word 512), and the charge that the pump leaves depends on that swing.
  (2) The read. The deck read the plates at word 512, hundreds of LSB off
  balance, and took them back to the threshold through a degree-5
  polynomial fitted to a walk over ten DAC words, which missed the walk's
  own points by up to 0.41 LSB and the charge by +0.26, +0.23, 0.00 and
  +0.98 LSB against reads near the threshold.
- Why the earlier attempt gave 30-38 LSB: it read the plates at word 512
  5 ns after PRE_ON rose. Far off balance the input pair is wholly steered
  and its gate charge follows the tail current, which settles for about
  100 ns after the turn-on (VBNC, review F1): at 0.5 ns the reading through
  the map was 102.0 LSB 5 ns after PRE_ON, 89.4 after 20 ns, 72.4 after
  60 ns and 70.2 after 95 ns, against 71.6 read near the threshold. Near
  balance a reading settles within 0.02 LSB 8 ns after a word step.
- Fix: the charge deck runs PRE_ON as the converter does (low through the
  reset, arming and charge, high 15 ns after the CLK edge; 12 and 18 ns
  gave the same charge within 0.005 LSB), pauses at the first LATCH's
  instant to set the word that cancels the charge, pauses 10 ns later to
  correct it from the plates, and reads them within an LSB of the threshold
  20 ns after that; the walk and the map are gone. Its steps are
  trapezoidal of at most 500 ps, as in the converter benches (gear with
  100 ps read 0.12-0.18 LSB lower). LATCH pulses through the read window
  and a hit 7.5 ns after ARM_N moved the charge by under 0.02 LSB. The
  model's plates less the transistor's on the same scratch conversions:
  -0.25 to +0.03 LSB. agreement: 1 LSB at tt, slow_cold, slow_hot and
  fast_hot (means +0.31, -0.06, +0.31, +0.13 LSB), against 2, 1, 1, 2 (CI
  run of commit 8fb8c94); the model_agreement_1lsb row holds it. At
  PCODE 63 the charge deck's intervals are 0.5 to 6.5 ns (were 9 ns), since
  the plates can be read near the threshold only below full scale (7.1 ns
  at fast_hot).
- The fitted droop is now 1.6 to 2.7 us at every corner (model: 2104,
  2675, 1584 and 2030 ns at tt, slow_cold, slow_hot, fast_hot; 5256, 1167,
  950 and 85788 ns before). At slow_hot its bow, 36.5 LSB/ns over 1584 ns,
  0.023 LSB/ns2, is the one the carries bench's inputs show (a quadratic
  through its eight inputs: 0.022 LSB/ns2; 0.024 at the earlier
  intervals). The INL after gain and offset trim is 0.60, 0.43, 0.74 and
  0.69 LSB (0.24, 1.00, 1.23 and 0.02 before).

## Carries: fixed intervals missed the carries (review F2)
- Seen: at slow_hot the carries bench's fixed intervals gave codes 124/125,
  253/254, 510/511 and 766/767: no pair crossed a carry.
- Cause: the intervals were centred by hand on the converter of an earlier
  commit; the offsets moved when the pump and PFD were redrawn.
- Fix: two calibration conversions (1.5 and 18.5 ns) and a line through
  their inputs (code plus final residue) place each pair's first conversion;
  the second is placed from the first's own input, because the transfer
  bows and the line missed the 512 carry by 0.9 LSB (first conversion at
  512.40 LSB for 511.5). The run pauses after each code and alters the next
  hit. At slow_hot: inputs 127.55/128.59, 255.80/256.60, 511.52/512.40 and
  767.39/768.54 LSB. Each pair's inputs must straddle its carry: a scratch
  run with the line's slope 1.2 times too steep placed the pairs about 256,
  512 and 768 at 236.5/253.2, 450.5/502.4 and 663.4/750.5 LSB, printed
  three ERROR lines and no figure, and signoff gave the three carries rows
  no value.

## Comparator: bit 9 decided wrong at the 512 carry, PCODE 22, slow_hot (review F1)
- Seen: carries at slow_hot (the bench above): input 512.40 LSB gave code
  511 and input 511.52 gave 512, final residues 1.398 and -0.478 LSB
  (carries_decisions_high and carries_decisions_low missed). No conversion
  had come within an LSB of 512 at slow_hot before.
- Cause: bit 9's decision is the first after PRE_ON rises and lay within
  0.5 LSB of its threshold; the logic took the comparator's held Q, the
  previous code's bit 0 (256, even: bit 9 cleared; 511, odd: kept), as
  review F1 describes for PCODE 63.
- Fix: in the comparator (review F1: VBNC held). Until then the two carries
  decision rows miss at slow_hot; the latch residue row is met (0.032 LSB).

## Drawn DAC: bit 5's step slow on the extraction at the slow corners
- Seen: on the first extraction (a VSS grid line 0.24 um beside every
  plate) cdac_block's bit5_settle_err_lsb was -0.29 at slow_hot (-0.05 on
  the schematic), over the converter's 0.25 LSB row; with lines only
  between columns, -0.44 at slow_cold and -0.24 at slow_hot (signoff sim
  signoff/petac_cdac.toml cdac_block, --samples 0).
- Cause: each unit's bottom plate carried 4.4 fF to VSS (Metal5 sidewall to
  the grid, about 2.6 fF, and the Metal4 shield), 3.0 fF with lines between
  columns only, against the 0.3 fF a unit that the schematic had assumed;
  bit 5's NMOS driver, near saturation with 0.2 V of overdrive at the slow
  corners, slewed its plate (0.24 V/ns) into the LATCH window. Bit 5's line
  also coupled 48 fF to bit 4's beside it, which dragged bit 4's quiet plate
  15 mV.
- Tried: a free track between bit 5's and bit 4's lines in the middle
  columns (23 fF between them): -0.41 at slow_cold. Kept.
- Fix: the NMOS drivers of bits 6-0 1.6 times wider (bit 5 10 um, bit 6
  20 um, floor 0.8 um), in the schematic and the drawing: -0.10 at
  slow_cold and slow_hot.

## Comparator: the first decision after a long wait came late at slow_hot
- Seen: at PCODE 63 after a long wait, inputs just under 512 converted to
  512 after an odd code and inputs of 512 and more to 511 after an even one
  (idle512 at slow_hot: 512 for 510.9 LSB, 511 for 512.5 LSB). The first
  LATCH after PRE_ON rose took 1.71 ns (+0.5 LSB, Q held 0) and 1.86 ns
  (-0.5 LSB, Q held 1) to turn Q at slow_hot, 1.50 and 1.65 ns at slow_cold
  (comp_settle, Q loaded by the routed CMP pin's 21 fF), against 1.18 ns
  settled. The logic takes CMP on the falling CLKC edge, 1.345 ns after
  LATCH at the earliest, so it took the held Q, the previous code's bit 0.
  The old comp_settle ran at slow_cold only and read Q 2.5 ns after LATCH.
- Cause: the tail switch takes the tail mirror from triode to saturation,
  and its channel gives up charge to VBNC, a 3 uA diode: VBNC rose 50-74 mV
  over the four corners and was still 20-34 mV high at the first LATCH,
  9.8 ns later; the tail ran 40-50% high (289 against 200 uA at slow_hot)
  and the preamplifier's outputs sat at 0.40-0.48 V at the slow corners.
- The wait: comp_settle's set-up by hand at slow_hot (Q held 0, +0.5 LSB,
  the plates reset to VCM by the DAC's own switch during the wait, as the
  converter does) gave 1.670 ns after 100 ns with PRE_ON low, 1.690 after
  200 and 400 ns, 1.695 after 1.6 us, and 1.699 from the operating point
  with PRE_ON low; the fixed comparator 1.045/1.194 ns after 60 ns, 200 ns
  and 1.6 us alike, 1.051/1.200 from the operating point. So the off state
  is at its worst after ~200 ns, and comp_settle starts from the operating
  point. Without the reset, the turn-off's kick left the plates 8 mV high
  in common mode after 1.6 us, and the old comparator read 1.765 ns.
- Tried (the same hand set-up at slow_hot, the old comparator, 21 fF):
  an ideal capacitor on VBNC: 1.2 pF 1.198/1.347 ns, 2.4 pF 1.129/1.277,
  4.8 pF 1.092/1.240, 9.6 pF 1.072/1.221 (VBNC 16.7, 10.9, 6.4 and 3.5 mV
  high at LATCH): even 9.6 pF of gate, ~1000 um2, leaves 3.5 mV. The
  output inverter at 2u/4u, and the NOR latch's devices doubled, to speed
  the slower fall: 1.223 and 1.200 ns against 1.197, not kept.
- Fix: a canceller, an NMOS with its gate on VBNC whose source and drain an
  inverter from the switch's gate takes from VDD to VSS as the switch turns
  on, so its channel forms as the mirror's shrinks at the same gate
  voltage. At L = 2 um, 8, 10 and 12 um wide left +5.8, -1.1 and -7.9 mV at
  LATCH at slow_hot; 10 um left -3.7 (slow_cold) to +2.3 mV (fast_hot).
  With ~1 pF of gate on VBNC as well (50u/2u) and the canceller at 10.4 um
  for the 204 uA tail: VBNC -2.1 to +1.6 mV at LATCH, first decision
  1.05/1.20 ns at slow_hot, 1.03/1.18 at slow_cold, 0.61/0.70 at tt and
  0.47/0.54 at fast_hot (comp_settle), within 25 ps of the settled ones
  (comp_block at 21 fF); idle512 at slow_hot gives 510, 511 and 512.
  comp_turn_on now runs at slow_hot and slow_cold at the logic's sampling
  instant, from the off operating point, in both held states.

## Comparator bandwidth under its limit with fast devices and slow passives
- Seen: comp_block at the crossing ff_wcs (ff, 1.32 V, 85 C, wcs
  passives) gave a 434 MHz pole against 450.
- Cause: the pole is the rppd loads against the gate capacitors. With the
  same devices, supply and temperature, wcs passives put it 27% below bcs
  (434 against 595 MHz at fast_hot), and ff's gate capacitors are the
  largest.
- Tried (hand .ac runs at ff_wcs, and comp_noise at fast_hot, where the
  noise row binds): gate capacitors at 3.1 um: 460 MHz, 0.2462 LSB; 70
  tail units (210 uA) with 32.3 um loads: 478 MHz, 0.2463 LSB; 68 units
  (204 uA) with 33.3 um loads and 3.3 um capacitors: 468 MHz, 0.2457 LSB.
- Fix: the last: comp_block 508-651 MHz at the four corners and 468 MHz at
  ff_wcs; comp_noise 0.190 tt, 0.157 slow_cold, 0.230 slow_hot, 0.246
  fast_hot; comp_offset 2.64 LSB (3 sigma, 30 samples at tt). The load
  current is 5% up with 4% less resistance, so the outputs' level and the
  gain (7.2-10.5) hardly move.

## Armed drift read at the first LATCH: 0.79 LSB with the VBNC canceller
- Seen: drift at fast_hot read 0.785 LSB against 0.25 with the canceller
  (0.212 with the comparator before it, same bench and corner); codes 125
  and 125 in both.
- Cause: the bench reads the plates just before the first LATCH, where the
  input is -387 LSB and the input device on the lower plate is off. While
  armed its drain floats up (1.10 V after ~110 ns, 1.19 V after 1.55 us)
  and pulls that plate through its gate-drain capacitance. The old
  comparator's turn-on kick ran the tail 50% high and pulled the tail node
  down to 0.26 V, which turned that device on and brought its drain back to
  0.68 V within 5 ns after either wait; at the settled tail (tail node 0.36
  V) it stays off and its drain is still at 0.81-0.87 V at the first LATCH,
  different after the two waits. The same runs read B against A at the
  later LATCH rises, where the input is smaller: +0.148 to +0.164 LSB from
  the second to the tenth, with either comparator.
- Tried: a 0.6u/4u sink from VBNC on each drain (hand run of the drift
  deck at fast_hot): the drains sit at 0.94-0.99 V after either wait, the
  armed displacement falls from 1.98 to 0.15 LSB, and the first LATCH reads
  0.29 LSB: the plates' common mode is 1 mV higher after the long wait, and the
  unbalanced pair turns part of it into a differential one. Not kept.
- Left: the row reads a transient of the first, -387 LSB decision; from
  the second LATCH on, where the conversion's fine decisions lie, the
  drift is 0.15 LSB with either comparator.

## Drawn DAC: reference_settling over 0.1 LSB on the extraction
- Seen: refsettle at slow_hot (signoff sim signoff/petac.toml refsettle):
  0.105 LSB on the drawn DAC (0.052 on the schematic), at latch 8 (word
  116, 93 uV between the references). A copy of refsettle's deck that
  prints every latch read latch 5 (word 96, bit 5 set 3.1 ns before it) at
  0.094.
- Cause: the bottom-plate lines' capacitance. Each unit of bits 0-5 carried
  28, 30, 21, 14, 7.8 and 4.9 fF of wiring, bits 6-9 3.6-3.8 (the extracted
  wiring capacitors on each P-side net): the small bits sat at the array's
  centre, their Metal3 lines ran 70-130 um down the two middle columns
  0.3 um apart, bit k beside bit k-1, under a Metal4 VSS plane 0.5 um
  below the plates. A line's capacitance to a net that does not move with
  it is charge drawn from VREFP and put into VREFN at each step, twice over
  beside another bit's line held at the other reference or beside bit
  k-1's as k is cleared and k-1 set, and the stated network takes about
  2 ns to return it. In the same deck with bit 5's wiring capacitors
  removed latch 5 read 0.062, with every bottom-plate wiring capacitor
  removed 0.059.
- Tried, refsettle at slow_hot ("deck": the copy above on that netlist):
  bits 2-0 and the dummy in the middle columns' bottom rows, the lines of
  bits 5-3 1.5 um apart and no bit beside the next lower one on the tracks:
  0.095 (signoff sim), latch 5 the worst, latch 8 0.029; then Metal1 lines
  under a Metal3 VSS plane, 1.6 um below the plates: deck 0.090; then
  column 16 for bit 5 alone, bits 4-0 and the dummy in column 17: deck
  0.080. On the
  first of these, bit 5's drivers twice as wide with its predrivers as they
  were: deck 0.105 (slower into the larger gates, and more junction
  charge); drivers and predrivers twice as wide 0.085, three times 0.085.
  On the third, drivers twice and predrivers four times as wide: deck
  0.067. No Metal5 VSS lines between the columns: cdac_wiring's carry_9
  -1.0 fF (each unit beside the frame 16 aF less to its top plate than the
  inner ones); dropped.
- Fix: column 16 for bit 5, bit 5's drivers as bit 6's (20 and 22 um),
  predrivers of bits 6 and 5 2.4 and 4.8 um, tracks 1.0 um apart, and no
  plane over the active units (the Metal1 lines need none: every carry sum
  within 0.06 fF of those with one). Bits 0-5 carry 10.9, 7.4, 4.9, 4.8,
  3.4 and 2.6 fF a unit, bits 6-9 2.2-2.4: refsettle 0.0627 LSB at
  slow_hot (signoff sim; 0.0656 with the Metal3 plane kept), latch 5 still
  the worst.

## Drawn DAC: the reset's release stepped the top plates by -0.2 LSB
- Seen: cdac_block's release_step_lsb -0.218 LSB at tt on the extraction
  (a copy of cdac_block's deck), about 0 on the schematic.
- Cause: TOPN coupled 1.38 fF to RSTD, the dummies' gate, which rises by
  VDD as the reset opens, and TOPP 0.60 fF: in the reset block's channel
  above the switches RSTD's track lay between TOPP's and TOPN's, TOPN's
  drops crossed it, and it ran on beside TOPN's track to its trunk on
  TOPN's side.
- Fix: the top plates share the lowest track of each channel, TOPP left
  and TOPN right, and the tracks of RSTD and G, which step at the release,
  reach as far each way: 1.27 and 1.24 fF to RSTD, release_step_lsb -0.016,
  -0.012, -0.011 and -0.020 LSB at tt, slow_cold, slow_hot and fast_hot
  (signoff sim signoff/petac.toml cdac_block).

## Drawn DAC: LSBs 6% long, 10.32 ps at PCODE 63 against 10
- Seen: the CI run of commit 12b8c4e, with the DAC extracted: lsb_pcode63
  10.28 and 10.32 ps at slow_cold and slow_hot (limit 10), the LSB at
  PCODE 22 24.2 to 29.0 ps (22.7 to 27.3 on the schematic DAC), the model's
  fine_lsb 10.39 ps at slow_hot.
- Cause: each unit's TopMetal1 straps lie over the Metal5 bottom plate's
  0.6 um rim outside the MIM, and couple 0.44 fF of the top plate to the
  unit's own bottom plate (cdac_wiring: delta_9 224.6 fF over 512 units). The
  coupling switches with the bit, so each unit weighs 6.76 fF instead of
  6.32: an LSB of charge 7% larger, the same for every bit (no carry sum
  moves), and the time per LSB with it.
- Fix: units of 1.93 x 1.93 um, Metal5 plate kept at 3.2 um: 5.90 fF of MIM
  and 0.45 fF of strap coupling, 6.35 fF a unit (cdac_wiring on the new
  extraction). lsb_pcode63 9.72 ps at slow_hot (signoff sim signoff/petac.toml
  gain_fine); carry sums at most 0.30 fF; cdac_msb_weight -0.26 to 0.06 LSB
  over ten samples (signoff run signoff/petac_cdac.toml, SIGNOFF PASS).

## CI over its CPU budget with the DAC extracted: 317 CPU-minutes
- Seen: the CI run of commit 12b8c4e took 3098 s and 317.3 CPU-minutes
  against the specification's 180; `signoff run signoff/petac.toml` alone,
  on the tree of commit 49d19a6, took 254 CPU-minutes (2683 s, /usr/bin/time).
- Cause: whole-converter transients are most of it (agreement 3297 CPU-s,
  deadzone 2096 and its planted fault 961, sampled from /proc), and 90% of
  each run is the devices' evaluation. In convtime's deck at tt more than
  half of all time points lay within 300 ps after a CLKC edge: the bench's
  CLKC driver switched there, although CLKC reaches only the logic's input
  bridge.
- Tried: trtol 7 in the codes-only decks (18% fewer Newton iterations in
  convtime; deadzone at tt moved codes in its mismatch samples and its
  smallest charge step by 0.42 mV): not kept. A 1 ns largest step, a 40 ps
  minbreak, CLKC ramps of 100 ps or of one time step: each within about 1%
  of convtime's iterations.
- Fix, in part: CLKC given at the pin with no driver (11430 Newton
  iterations in convtime at tt against 15017, the same code, READY 90 ps
  earlier): the CI run of commit e4514b7 took 2409 s and 223.9
  CPU-minutes, those of 52ad7f8 and 963cb76 (docs after it, every figure
  the same) 2237 s and 205.7, and 1887 s and 171.5. Two of three over 180:
  signoff/pending holds it (ci_cpu_minutes).
