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
- Left: the sink's noise gives 2.0-2.6 ps RMS of stop-edge jitter
  (pfd_jitter, an estimate from .noise), over the precision budget's 2 ps
  line; a denser sink halves it but takes the headroom that slow_cold needs
  (signoff/pending).

## Logic: power 4.6 times the estimate (review D7)
- Seen: 465 uW at tt and 5 MS/s (flow/logic_power.sh: the placed netlist
  with its clock tree, Icarus activity, OpenSTA), against the plan's 50 uW
  and the review's ~100 uW; with the analog blocks the power row would read
  about 1100 uW against 800.
- Cause: every register is clocked every cycle at 160 MHz, through a tree
  of 12 buffers, and each falling-edge register gets its own clock inverter
  (the kit has no falling-edge flip-flop): registers 222 uW, clock network
  207 uW.
- Fix: in the RTL (see the entry below or signoff/pending).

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
- What is left: the spectrum below the filters' pole is not all flicker.
  At 10 kHz it reads 1.0e-19 A2/Hz, three times the 1/f line, so white
  noise of the bank's and the pump's diode-connected devices, passed up to
  100 kHz, is about 60% of the variance at 20 ns. The next attempt is a
  lower pole (20 kHz would bring the precision to about 13 ps at tt),
  which makes t_PCODE five times longer, or diodes at a lower gm/I, which
  for the pump's own diode means redrawing it.

## PFD bench: the second-hit check read the first pulse at the slow corners
- Seen: second_hit_ignored 2.1 at slow_cold and slow_hot (pfd_block).
- Cause: the bench looked for U from 13.5 ns on, but at the slow corners
  the first U pulse (hit 0.64 ns late, 2.59 ns wide) still ran until 13.5 ns.
- Fix: the bench looks from 0.3 ns after U's first fall; 9e-5 at the slow
  corners.

## References: kickback at the latch behind a realistic network
- Seen: with each reference behind 10 ohm and 1 nF (5 ohm source, 1 ohm
  line), the error at the latch after bit 9 clears was 0.51 LSB
  (refsettle, slow_hot). A bit-9 step draws ~1.4 pC from VREFP and returns
  as much to VREFN (1.5 mV on 1 nF), and the error at a latch is
  |dVREFP - dVREFN| |1023 - 2B| / (2 Vr), so a 0.1 LSB budget leaves about
  70 uV at a two-cycle bit's latch.
- Attempts: 2 ohm and 2 nF gave 0.17 LSB; 1 ohm and 2 nF gave 0.055 LSB
  (refsettle, slow_hot).
- Fix: the interface asks 1 ohm of source resistance and 2 nF at each of
  VREFP and VREFN (README.md). The SAR has no redundancy, so the references
  must settle inside each decision; a redundant DAC would relax this.

## Drift bench: the armed wait cost too much with CLKC running
- Seen: the drift bench (6.7 us simulated at fast_hot) had used over 12
  CPU-minutes without finishing.
- Cause: every CLKC edge is a breakpoint with small steps after it, about a
  thousand cycles of them, while nothing else moves.
- Fix: CLKC stops during most of the wait (the logic holds B, LATCH and
  RST_TOP while armed, so only leakage moves the plates): 186 s.

## Pump: current lost at both ends of the PCODE range
- Seen: the first pump missed 4 x IPUMP by 13.5% (P source at 0.73 V,
  PCODE 63, slow_cold) and 11.5% (slow_hot) in pump_block; a scratch run
  gave +11% at PCODE 5, fast_hot.
- Cause: cascode gates held at fixed voltages (the bias bank's VCASN and
  VCASP, made from 10 uA). At 63 uA the mirrors' Vds fell to 80-90 mV
  (triode); at 5 uA the diode's Vgs fell below what its own cascode needs.
- Attempts: a grid over unit and cascode widths and lengths (best 9.2%); a
  self-cascode mirror (7-20%, poor output resistance); a resistor-biased
  cascode (40% at PCODE 5).
- Fix: the cascode gates come from diodes fed by copies of IPUMP inside the
  pump, so they follow the current; a narrower NMOS unit and wider PMOS
  units. Now 0.85-2.73% at PCODE 22 and 63, 2.1-3.0% at PCODE 5, extracted
  (`signoff run signoff/petac_pump.toml`).

## Pump: the first tracking bias had a zero-current state
- Seen: a scratch operating point of the pump did not converge.
- Cause: VCN was fed from a copy of the filtered PMOS gate, which runs back
  through the VCN-gated branch cascode: a loop that can rest at zero.
- Fix: VCN fed from VCP, which comes from NG alone.

## Pump layout: latch-up tap distance
- Seen: LU.a and LU.b (20 um) in rows C and D of the first layout (DRC).
- Cause: taps only at the outer rails.
- Fix: a ptap band under row C and an ntap band over row D.

## Pump layout: parallel PCell runs broke each other
- Seen: two fault builds at once failed.
- Cause: the kit's PCell library writes files of fixed names in /tmp.
- Fix: a file lock around the KLayout call (layout/pcells.py).

## Extracted pump: every finger a device of its own
- Seen: Magic's netlist of the pump holds ~280 MOS devices against ~40 in
  the schematic; convtime at tt took 145 s of CPU against 84 s on the
  schematic.
- Cause: each PCell finger is extracted as a separate device.
- Fix: layout/reduce_fingers.py merges fingers in parallel (same model,
  gate, bulk and length, the same two diffusion nets) into one device with
  ng fingers, adding widths, junction areas and perimeters, and keeps every
  extracted capacitor. The converter benches simulate that netlist.

## Bias: the copy of the pin current ran 3.5-4.5% high
- Seen: IPUMP 23.13 uA at fast_hot (bias_block), over the row's 23.1; the
  NMOS copy carried 10.35 uA at tt and 10.45 uA at fast_hot for 10 uA in
  (a scratch operating-point run).
- Cause: in the self-cascoded input the lower device works in triode, and
  the upper device's drain sat 0.35-0.6 V higher in the copy than in the
  input; its drain-induced threshold shift moved the lower device's Vds by
  12-22 mV.
- Fix: a cascoded input whose cascode gate is the pin, with the lower gates
  one rhigh drop (9-18 kohm, 0.09-0.18 V) below it, so the lower devices are
  saturated at equal Vds. The copy is now 0.2-1.4% high.

## Bias DAC: off units leaked through their drain switches
- Seen: PCODE 5 was 5.8% high at fast_hot against 2.3% at PCODE 63, and
  0.21 uA flowed at PCODE 0 (bias_block).
- Cause: each off bit's series PMOS (L = 0.13 um) sat at Vgs = 0 with
  ~0.9 V across it: subthreshold leakage at ff and 85 C. A longer switch of
  the same W/L still leaked 0.06 uA.
- Fix: the bits are switched at the unit gates (a transmission gate to PG,
  a pull-up to VDD when off). PCODE 5 is now +2.7% at fast_hot.

## Bias step: 50 us, not the ~1 us first expected
- Seen: biasstep at slow_cold, 49.9 us to settle within 0.025% after a
  PCODE change; 22.7 us at fast_hot.
- Cause: the pump's gate filters are slower at slow_cold (tau 3.0 us, a
  53 kHz pole), the P side has two poles in series, and 0.025% takes 9 to
  14 tau. A switch bypassing the filter resistors during the count was
  tried in a scratch run: after it opened, the current took 8 us at
  fast_hot to return within 0.025%, about 1300 cycles after every EN.
- Fix: PCODE changes and power-up need EN low for t_PCODE = 60 us (README
  interface table). Nothing in the bias moves at EN, so SETTLE_CYCLES in
  the logic is 2, which also takes 88 ns off every converter bench.

## Armed drift: 0.78 LSB in 6.2 us at fast_hot
- Seen: drift_lsb 0.78 with the refresh after 1024 cycles (drift at
  fast_hot, extracted pump; 0.86 with the first pump), TOPP moving up by
  0.49 mV and TOPN by 0.02 mV.
- Cause: leakage onto the floating top plates at ff and 85 C, unequal
  because TOPP sits at ~0.40 V and TOPN at ~0.70 V while armed. Which device
  leaks most (junctions, gate tunnelling of the charge-injection dummies or
  of the comparator's input pair) was not taken apart.
- Fix: the refresh comes after 256 cycles (1.6 us): 0.18 LSB after 1.55 us
  armed, and the same code as after a short wait (drift, fast_hot). A
  refresh takes about 8 cycles, about 3% of a quiet channel's time.

## Block benches took the LSB from the DAC alone (review D3)
- Seen: cdac_block read 0.666 mV as the LSB and the comparator benches used
  0.33 mV as half an LSB.
- Cause: the comparator's input pair and the pump were not on the plates.
- Fix: the benches sit on the real top plates and measure the LSB (.ac in
  the comparator benches, bit 5's step in cdac_block, the preset step in the
  converter benches): 0.593-0.610 mV over the corners. The LSB at slow_cold
  is 0.608 mV, not the 0.56 mV first estimated, because Cu grows with the
  whole array at the wcs capacitor corner.

## comp_block: 1 Gohm left the plates 0.10-0.15 V high at the hot corners
- Seen: plates at 0.649 V (slow_hot) and 0.704 V (fast_hot) with the input
  pair's Vds down to 0.126 V (comp_block).
- Cause: ~100-150 pA of plate leakage into the bench's DC path.
- Fix: 10 Mohm to VCM (a 1.5 mV shift, tau 78 us).

## cdac_block: one-cycle settling read 0.22 LSB at slow_hot
- Seen: once the comparator was on the plates, with the plates 255 LSB from
  the threshold.
- Cause: the comparator's input charge shifts as the latch fires and
  recovers slowly there, and the reference network's tail adds to it.
- Fix: reset word 288, so each step ends at the threshold, and the settled
  values taken with LATCH low. Now at most 0.049 LSB.

## carries: the residue at the first decision read 0.46 LSB
- Seen: the residue against the value 3 ns later at a word that had stood
  since the preset (carries, slow_hot).
- Cause: while LATCH is high the plates move by about 0.12% of vd (the
  comparator's charge), far from the threshold.
- Fix: the row takes decisions within 16 LSB of the threshold; all 80 are
  still printed. The code probe read 509.99999 once, so the code is rounded
  before bit 0 is taken.

## comp_noise: the StrongARM's static balance point is no noise bias point
- Seen: 2.6 mV at tt, with X and Y at 0.1 V (input pair in triode) and a
  gain of 0.21 from the plates.
- Fix: a replica of the latch's input pair at its integration bias.

## Comparator noise over 0.25 LSB at the hot corners
- Seen: 0.285 LSB at slow_hot and 0.326 at fast_hot (comp_noise, an
  estimate from .noise), 0.198 at slow_cold where the budget is stated.
- Attempts (comp_noise and comp_block at four corners, all decisions right;
  tt / slow_cold / slow_hot / fast_hot): (1) bandwidth capacitor 7.6 to
  10.9 fF: 0.233 / 0.186 / 0.267 / 0.308 LSB; (2) tail 12 to 15 fingers
  (+30 uA), loads 45 to 36 um, capacitor 16.4 fF: 0.227 / 0.179 / 0.260 /
  0.303; (3) as (2) with 19.5 fF: 0.218 / 0.172 / 0.249 / 0.291, with 1%
  bandwidth margin left at slow_cold.
- Not fixed: fast_hot needs more preamplifier gain per noise than this
  topology gives within the power budget. The row stays in signoff/pending.

## CI over its CPU budget with the pump extracted
- Seen: the first whole CI run with every row and the extracted pump took
  167 CPU-minutes (1814 s wall on 8 cores, commit 51e45c9), against 110.
  deadzone's eight runs took 2809 s, the planted turn-on fault's five
  deadzone samples 1526 s, biasstep 645 s and wrap25's two corners 540 s.
- Cause: about forty whole-converter transients at ~150 s each on a loaded
  machine (a run costs about twice its time on an idle one), and the fault
  reruns the five-sample deadzone row.
- Fix: benches that judge codes and times run with reltol 5e-4 (deadzone
  at tt: the same codes as at 1e-4, the pump charge 0.2% apart, 148 s
  against 235 s); deadzone's conversions 150 ns apart with CLK from the stop
  edge only; biasstep keeps its two largest steps and power-up, to 70 us;
  wrap25 runs at fast_hot only, where its lowest code is. Benches with
  analog figures in fractions of an LSB (refsettle, drift, residue,
  coldstart, carries) keep reltol 1e-4.
