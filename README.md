# petac

petac is a time-to-digital interpolator IP on IHP SG13G2 for detector-readout
sensor chips. It measures the interval between a HIT rising edge and the next
160 MHz CLK edge, inside each 6.25 ns counter bin, to 25 ps per LSB (10 to
100 ps by a pump current code on pins). A charge pump charges the capacitor
DAC of a 10-bit SAR converter directly; there is no separate sampling
capacitor. It ports the 130 nm TAC + SAR design of the thesis *CMOS
Technologies in Detector Readout Systems of Modern Particle Physics
Experiments* (section 3.1) to SG13G2.

```
          +-------+  U,D   +--------+   TOPP    +--------+        +--------+
 HIT ---->|  PFD  |------->|  PUMP  |---------->|  CDAC  |------->|  COMP  |--> CMP
 CLK ---->| ramps,|        | 4 x I  |   TOPN    | 2 x 10b|        | pre +  |
          | T_on  |--> STOP+--------+           +--------+        | StrongARM
          +-------+           ^ IPUMP           ^ B[9:0], RST_TOP  +--------+
  ARM_N, HIT_EN ^  | DONE     |                 |                      ^ LATCH
                   v          |                 |                      |
          +------------------------------------------------------------+
          | SAR control (SystemVerilog; in ngspice through d_cosim)     |<-- CLKC, EN
          +------------------------------------------------------------+--> CODE[9:0], VALID, READY
          +--------+
 IBIAS -->|  BIAS  |--> IPUMP = PCODE x 1 uA (pump outputs 4x), VBNC, VBD
 PCODE -->|  bank  |
          +--------+
```

## Results

The whole converter converts at every corner with the pump and the DAC drawn
and extracted, the PFD, bias bank, pump filters and comparator as
schematics and the SAR logic as RTL in d_cosim. The model of its errors and
noise takes its parameters from block simulations at each corner and agrees
with sixteen transistor conversions within 1 LSB at every corner. The logic
passes its self-checking bench and its reset test, and goes through the
kit's OpenROAD flow with no violation and positive slack.

Every row of the specification and of the project's own is met at every
corner it runs at, the three stretch rows included. The power at tt is
757 uW against 800: the analog blocks and references take 584 uW and the
logic 173 uW, measured from its placed netlist. The precision is 12.0 to
13.1 ps against 15 (model, for a noiseless IBIAS; the datasheet's Interface
section says what the source's noise must meet); the INL after gain and
offset trim is 0.46 to 0.74 LSB (stretch, 1 LSB). The comparator's first
decision after the preamplifier turns on is 1.03 to 1.20 ns at the slow
corners, inside the logic's earliest sample at 1.345 ns (review F1), and
PCODE 63 conversions straddling code 512 after a long idle give their right
codes. The LSB at PCODE 63 is 9.70 ps at the slow corners against 10.

The DAC is drawn by layout/petac_cdac.py: 2 x 1024 units of 1.93 x 1.93 um
cap_cmim, common-centroid in a ring of dummies, with its drivers, reset
switches and boost, 55,439 um2 (311.0 x 178.3 um). Each unit's straps couple
0.45 fF to its own bottom plate, which weighs with the unit: the units are
1.93 um so that each weighs the 6.3 fF of a 2.0 um unit alone (drawn at
2.0 um, the LSB was 6% long and the LSB at PCODE 63 10.32 ps). Magic
extracts it in about 8 s (capacitance only); `make cdac-netlist`, with the
drawing's PCells and the merge of each bit's units, takes about a minute.

One planted fault, the bypassed turn-on delay held to the dead-zone row, is
a listed miss in signoff/pending; the same patch is caught by the PFD's
turn-on row. Also in signoff/pending: CI's CPU time, 172 to 224 CPU-minutes
in three runs against the specification's 180 (see Run times).

The verdict of `signoff run signoff/petac.toml` is **SIGNOFF OPEN**: not
signed off. `signoff run signoff/petac_cdac.toml` (DRC, LVS, extraction, the
MSB's weight over ten mismatch samples and the lines' carry sums on the
drawn DAC, a wiring fault caught by LVS and by the MSB row) and `signoff run
signoff/petac_pump.toml` (DRC, LVS, extraction and the pump_current row of
the drawn pump) are **SIGNOFF PASS**.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the interface
and timing, the results at each corner with their source (model or
extracted pump and DAC), the curves, the power by rail, the layouts and the
porting note.

The table below is signoff's spec/table.md from the CI run of commit
e4514b7 (`bash .ci/run` in a fresh clone with the shared folder beside it,
CI=true, an empty HOME, 8 cores, 2026-12-23). Every converter figure is on
the extracted pump and DAC; signoff words them "on the schematic" because
the PFD, bias bank and comparator are still schematics. The first sixteen
rows are the specification's; the rest are the project's own, each at every
corner or at the corner its reason names.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest code step between inputs of 0, 50, 100, 150 and 200 ps: codes rise strictly | at least 1 | 2 | LSB | tt sample 1 | 2 | 2 | met on the schematic |
| LSB before trim at the nominal pump code: within 20% of 25 ps | at least 20, at most 30 | 27.317 | ps | slow_cold | 22.857 | 27.317 | met on the schematic |
| from the stop edge to a valid code, with the converter reset and armed again | at most 200 | 145.95 | ns | slow_cold | 145 | 145.95 | met on the schematic |
| every supply and reference at 5 MS/s | at most 800 | 756.64 | uW | tt | 756.64 | 756.64 | met on the schematic |
| largest \|DNL\| after gain trim over 0.5 to 20 ns | at most 0.5 | 0.15994 | LSB | tt sample 5 | 0.099958 | 0.15994 | met on the schematic |
| single-shot RMS error, quantization included, worst over 0.5 to 20 ns | at most 15 | 13.149 | ps | slow_hot | 12.049 | 13.149 | met on the schematic |
| largest \|model code - transistor code\| over sixteen intervals | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| LSB at the highest pump code | at most 10 | 9.7787 | ps | slow_hot | 8.1194 | 9.7787 | met on the schematic (stretch) |
| single-shot RMS error at the 10 ps setting | at most 8 | 4.9403 | ps | slow_hot | 4.2164 | 4.9403 | met on the schematic (stretch) |
| largest \|INL\| after gain and offset trim over 0.5 to 20 ns | at most 1 | 0.74323 | LSB | slow_hot | 0.46393 | 0.74323 | met on the schematic (stretch) |
| self-checking bench of the SAR logic against the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| conversions that the logic bench checked | at least 1024 | 1490 |  | tt | 1490 | 1490 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations after the stock OpenROAD flow's detailed route | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.2693 | ns | tt | 0.2693 | 0.2693 | met |
| worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.08445 | ns | tt | 0.08445 | 0.08445 | met |
| codes at 0-200 ps in 50 ps steps rise strictly, at the slow and fast corners | at least 1 | 1 | LSB | slow_cold | 1 | 2 | met on the schematic |
| largest \|DNL\| after gain trim over 0.5 to 20 ns, from the model, at the slow and fast corners | at most 0.5 | 0.044961 | LSB | fast_hot | 0.034959 | 0.044961 | met on the schematic |
| U stays low (share of VDD/2) when a second hit comes after the conversion's stop | at most 0.1 | 0.0053628 |  | slow_hot | 0.00025214 | 0.0053628 | met on the schematic |
| turn-on overlap T_on of U and D: 0.25 ns, at most 20% short of it | at least 200, at most 400 | 259.45 | ps | tt | 259.45 | 336.48 | met on the schematic |
| review D4: VDD noise (peak) that moves the stop edge by 2 ps; the datasheet asks for at most 3 mV | at least 3 | 3.4841 | mV | slow_hot | 3.4841 | 17.32 | met on the schematic |
| review R4: mid to end tap at least twice the arm flip-flop's clock-to-Q | at least 2 | 2.1466 |  | slow_hot | 2.1466 | 3.1597 | met on the schematic |
| P source at the top of the plate range, 22 uA in (4x mirror) | at least 80, at most 96 | 89.564 | uA | fast_hot | 88.638 | 89.564 | met on the schematic |
| P sink at the bottom of the plate range, 22 uA in (4x mirror) | at least 80, at most 96 | 88.619 | uA | fast_hot | 88.024 | 88.619 | met on the schematic |
| IPUMP at PCODE 22 from 10 uA, within 5% | at least 20.9, at most 23.1 | 22.629 | uA | fast_hot | 22.168 | 22.629 | met on the schematic |
| review D5: IPUMP at PCODE 5 against 5 uA, from 10 uA through 10 Mohm | at least -5, at most 5 | 3.2056 | % | fast_hot | 0.79295 | 3.2056 | met on the schematic |
| review D5: IPUMP at PCODE 63 against 63 uA, from 10 uA through 10 Mohm | at least -5, at most 5 | 2.7711 | % | fast_hot | 0.72508 | 2.7711 | met on the schematic |
| review D5: LSB at PCODE 63, the highest pump code (the 10 ps setting) | at most 10 | 9.697 | ps | slow_cold | 9.697 | 9.697 | met on the schematic |
| review D5: LSB at PCODE 4, the 100 ps setting | at least 100 | 122.64 | ps | fast_hot | 122.64 | 122.64 | met on the schematic |
| review R7: pump current within 0.025% after the largest PCODE changes (63 to 5, 5 to 63), against t_PCODE = 60 us | at most 60000 | 47180 | ns | slow_cold | 47180 | 47180 | met on the schematic |
| review R7: pump current within 0.025% after the supply ramp, against t_PCODE = 60 us | at most 60000 | 45369 | ns | slow_cold | 45369 | 45369 | met on the schematic |
| top plates after the bootstrapped reset from 0.3 V off VCM | at least -0.25, at most 0.25 | 5.4892e-05 | LSB | slow_hot | 1.5301e-06 | 5.4892e-05 | met on the schematic |
| bit 6 cleared and bit 5 set: error 2.8 ns after the step | at least -0.25, at most 0.25 | -0.071158 | LSB | slow_hot | -0.071158 | -0.055687 | met on the schematic |
| right decision at +-0.5 LSB (the LSB measured on the top plates) after the opposite decision | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| right decision at 0.5 LSB in the half cycle after a 256 LSB input of the other sign | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| preamplifier bandwidth, at least 450 MHz (lowest at slow_cold, 473 MHz) | at least 450 | 507.67 | MHz | slow_cold | 507.67 | 651.32 | met on the schematic |
| comparator input offset in comparator LSB, 3 sigma about the mean over mismatch samples | at least -5, at most 5 | 2.7105 | LSB | tt, 3sigma of 30 samples | -2.5256 | 2.7105 | met on the schematic |
| bit 9 against bits 0-8 plus one LSB (the 511 to 512 step less one LSB), every mismatch sample | at least -0.5, at most 0.5 | -0.12209 | LSB | tt sample 6 | -0.12209 | 0.082903 | met on the schematic |
| comparator noise with the latch, input-referred, an estimate from .noise | at most 0.25 | 0.15855 | LSB | slow_cold | 0.15855 | 0.15855 | met on the schematic |
| comparator noise with the latch, an estimate from .noise, at the other corners | at most 0.25 | 0.24998 | LSB | fast_hot | 0.19329 | 0.24998 | met on the schematic |
| review R3: DAC residue at the LATCH edge, decisions within 16 LSB of the threshold, codes across 128, 256, 512, 768 | at most 0.25 | 0.047904 | LSB | slow_hot | 0.047904 | 0.047904 | met on the schematic |
| review R3: input less code after the last decision, across the carries: under 0 by a wrong decision | at least -0.25 | 0.24657 | LSB | slow_hot | 0.24657 | 0.24657 | met on the schematic |
| review R3: input less code after the last decision, across the carries: over 1 by a wrong decision | at most 1.25 | 0.76778 | LSB | slow_hot | 0.76778 | 0.76778 | met on the schematic |
| the logic in d_cosim converges on its target code with model analog blocks | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| review R4: no code 0 across the wrap of the bin, PCODE 22 | at least 1 | 89 |  | fast_hot | 89 | 89 | met on the schematic |
| review R4: one clean step of one bin across the wrap, PCODE 22 | at least 0.9, at most 1.1 | 1.0068 |  | fast_hot | 1.0068 | 1.0068 | met on the schematic |
| review R4: no code 0 across the wrap of the bin, PCODE 4 (100 ps) | at least 1 | 55 |  | fast_hot | 55 | 55 | met on the schematic |
| review R4: one clean step of one bin across the wrap, PCODE 4 (100 ps) | at least 0.9, at most 1.1 | 0.9824 |  | fast_hot | 0.9824 | 0.9824 | met on the schematic |
| review R1: top plates at the end of the reset after a ~900-code conversion | at most 0.25 | 0.00076647 | LSB | slow_cold | 0.00076647 | 0.00076647 | met on the schematic |
| review R1: a short conversion's code after a long one, against before it | at least -1, at most 1 | 0 | LSB | slow_cold | 0 | 0 | met on the schematic |
| review R5: a hit just before READY is ignored, one just after converts right | at least -1, at most 1 | -1 | LSB | slow_hot | -1 | -1 | met on the schematic |
| review D2: reference kickback at each latch through the stated reference network | at most 0.1 | 0.05912 | LSB | slow_hot | 0.05912 | 0.05912 | met on the schematic |
| review R6: top-plate drift over 1.55 us armed, just inside the 1.6 us refresh | at most 0.25 | 0.12966 | LSB | fast_hot | 0.12966 | 0.12966 | met on the schematic |
| second review S2: top plates after the first reset, boosters discharged, plates 0.3 V off VCM | at most 0.25 | 0.1377 | LSB | slow_cold | 0.1377 | 0.1377 | met on the schematic |
| review D1: every STOP gets a code, with a hit just before the blank and one in a later blank | at most 0 | 0 |  | slow_cold | 0 | 0 | met on the schematic |
| review D1: the hit just before the blank converts to the code of the same interval right after READY | at least -1, at most 1 | 1 | LSB | slow_cold | 1 | 1 | met on the schematic |
| review D1: a hit in the blank before a refresh raises no STOP (HIT_EN low at the PFD) | at most 0 | 0 |  | slow_cold | 0 | 0 | met on the schematic |
| cdac_one_cycle_settling at the highest supply: bit 6 cleared and bit 5 set, error 2.8 ns after the step | at least -0.25, at most 0.25 | -0.048808 | LSB | slow_cold vdd=1.32 | -0.048808 | -0.048808 | met on the schematic |
| Q right 1.345 ns after the first LATCH after a long PRE_ON low (the logic's earliest sample), at +0.5 LSB with Q held 0 and at -0.5 LSB with Q held 1, Q loaded by the routed CMP pin's 21 fF | at least 1 | 1 |  | slow_hot | 1 | 1 | met on the schematic |
| PCODE 63 conversions after 1.5 us with PRE_ON low reach both tests about code 512: an input of 505-512 with CMP held at 1 and one of 512-519 with CMP held at 0 | at least 1 | 1 |  | slow_hot | 1 | 1 | met on the schematic |
| PCODE 63 conversions at 511.5 LSB after an odd code and 512.5 LSB after an even one, each after 1.5 us with PRE_ON low, give their right codes (final residue within -0.25 to 1.25 LSB): 512 neither missing nor taken by lower inputs | at least 0, at most 0 | 0 |  | slow_hot | 0 | 0 | met on the schematic |
| convtime's code on Magic's pump netlist as extracted less its code on the merged netlist that the converter benches simulate | at least -1, at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| convtime's code on Magic's DAC netlist as extracted (2,048 unit capacitors) less its code on the merged netlist that the converter benches simulate | at least -1, at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| largest \|model code - transistor code\| over sixteen intervals, within 1 LSB (the locked row allows 2) | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |

## Using it

    make          # builds the SAR logic, runs the gain bench at tt: two codes and the LSB
    make test     # builds everything from source, draws and extracts the pump and the DAC, runs the logic's own test, the pytest tests and `signoff run` on each configuration in signoff/
    make model-plots  # the datasheet's curves from the last make test
    make crossings  # each block's bench at the crossing corners (outside CI; doc/crossings.md)

CI runs `.ci/run`, which installs what is missing and calls `make test`.

`signoff` is a tool this project needs (installed on the machine, not part of
the project): it runs the benches at every corner of the specification and
holds each figure to its limit. The last line of a run is its verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items, `signoff/pending`, which CI prints.

## Layout of the project

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: petac_pfd, petac_pump, petac_pump_filter, petac_cdac, petac_comp, petac_bias; petac_sar (the logic's d_cosim wrapper) and petac_tdc (the converter) |
| rtl/ | petac_sar.sv, the SAR control, and its d_cosim wrapper; rtl/README.md has its timing |
| flow/ | the logic through the kit's OpenROAD flow (run_flow.sh) and its power from the placed netlist (logic_power.sh); flow/README.md |
| model/ | the converter's model (petac_model.py), its block simulations (blocks.py, decks/), the model and agreement benches |
| layout/ | the pump's and the DAC's gdstk scripts, the merges of their extractions (fingers; each bit's units), the layout plots |
| benches/ | plain ngspice decks: the specification's rows (deadzone, gain, convtime, power), the review's tests and a bench for each block |
| sizing/ | gm/ID, threshold, fT and delay sweeps in ngspice, and their generated tables |
| signoff/ | petac.toml (the converter), petac_pump.toml (the drawn pump), petac_cdac.toml (the drawn DAC), the locked limits (equal copies), pending (open items) |
| crossings/ | the crossing corners' configuration, for `make crossings` |
| tests/ | the logic's testbenches and reset test, pytest tests of the model's and the flow's measurement code with their inputs (tests/cases/), planted faults (tests/faults/) |
| doc/ | datasheet.md, operation.md (how it works), design_review.rst (the review table), crossings.md, failures.md (each design failure, cause and fix), plots/ |

## Run times

The whole CI (`bash .ci/run` in a fresh clone, 8 cores, commit e4514b7,
with both extractions in it) took 2409 s of wall time and 223.9 CPU-minutes
(user and sys of everything it ran), over the 180 that the specification
allows (aim 150). Two more runs with docs after it, every figure the same,
took 2237 s and 205.7 CPU-minutes (commit 52ad7f8) and 1887 s and 171.5
(commit 963cb76): the machine's speed moves the figure by a fifth. Two of
the three missed 180, and none met the aim, so the row stands in
signoff/pending with the three things tried. A 2-core machine would take
about 86 to 112 minutes at these CPU times (not measured), against its 120. The run before it, of commit 12b8c4e with a
driver on CLKC in every converter bench, took 3098 s and 317.3
CPU-minutes; with CLKC given at the pin (it reaches only the logic's input
bridge) convtime at tt takes 24% fewer Newton iterations and the same code.

Almost all of it is whole-converter transients, at about 0.17 CPU-s per
simulated ns. The largest parts, from the run's folders (one ngspice thread
a run, sampled from /proc while it ran):

| bench | runs | CPU s (about) | what it holds |
|---|---|---|---|
| agreement | 4 corners, sixteen conversions and the block decks each | 2590 | model_agreement, model_agreement_1lsb |
| deadzone and its planted turn-on fault | 8 and 5 | 2110 | no_dead_zone, no_dead_zone_corners, the listed miss |
| model | 4 corners, 5 mismatch samples, 5 more under the planted DAC fault | 1410 | dnl, precision, the stretch rows |
| comp_offset | 30 samples | 730 | comparator offset, 3 sigma |
| ripple | 4 corners | 630 | review D4's supply noise |
| pfd_block and its planted turn-on fault | 4 and 4 | 650 | T_on, review R4 |
| cdac_block, in petac.toml and over ten samples in petac_cdac.toml | 4 and 10 | 630 | the DAC's settling rows, cdac_msb_weight |
| gain, gain_fine, gain_coarse | 4, 2 and 1 | 530 | gain, the LSB at PCODE 63 and 4 |
| carries | 1 (slow_hot) | 480 | review R3 and F2 |
| idle512 | 1 (slow_hot), three runs | 410 | review F1 |
| refresh_hit | 1 (slow_cold) | 280 | review D1 |

The converter benches start the first conversion ~88 ns after EN, run CLK
only around each hit, save only the nodes they read and stop after the last
code; the pump's extraction has its fingers merged back and the DAC's each
bit's units; benches that judge only codes and times run at reltol 5e-4,
while those with analog figures in fractions of an LSB keep 1e-4; and every
converter bench sets trtol 3 (7, ngspice's own default, moved codes of the
deadzone bench's mismatch samples).
