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
          +-------+  U,D   +--------+ OUTP=TOPP +--------+        +--------+
 HIT ---->|  PFD  |------->|  PUMP  |---------->|  CDAC  |------->|  COMP  |--> CMP
 CLK ---->| taps, |        | 4 x I  | OUTN=TOPN | 2 x 10b|  TOPP  | pre +  |
          | T_on  |--> STOP+--------+           +--------+  TOPN  | StrongARM
          +-------+          ^  ^ VCM             ^   ^           +--------+
   ARM_N -^    | DONE  IPUMP |  | VCASP/N    B[9:0] RST_TOP          ^ LATCH
               v             |  |                 |   |              |
          +------------------------------------------------------------+
          | SAR control (SystemVerilog, in ngspice through d_cosim)     |<-- CLKC 160 MHz
          +------------------------------------------------------------+--> CODE[9:0], VALID, READY
          +--------+
 IBIAS -->|  BIAS  |--> IPUMP = 1 uA x PCODE (pump outputs 4x), VCASP, VCASN, VBNC
 PCODE -->|  bank  |
          +--------+
```

## Results

Status: the whole converter converts at every corner with the pump drawn and
extracted and the other four blocks as schematics, the SAR logic in
d_cosim. The four transistor rows of the specification are met at every
corner; the model, logic-bench and flow rows are not built yet. Two rows of
the project's own miss and are listed in signoff/pending: the PFD's turn-on
overlap at fast_hot (163 ps against 200 ps) and the comparator's noise
estimate at slow_hot and fast_hot (0.29 and 0.33 LSB against 0.25). One
crossing run outside CI misses too (the DAC's one-cycle settling at ss,
1.32 V, -20 C; doc/crossings.md). The verdict of `signoff run
signoff/petac.toml` is **SIGNOFF OPEN**: not signed off. `signoff run
signoff/petac_pump.toml` (DRC, LVS, extraction and the pump_current row of
the drawn pump) is **SIGNOFF PASS**.

The table below is signoff's spec/table.md from the CI run of commit
12080c2 (`bash .ci/run` in a fresh clone with the shared folder beside it,
CI=true, an empty HOME, 8 cores, 2026-12-22). Every converter figure is on
the extracted pump (its fingers merged, as below); signoff words them "on
the schematic" because the PFD, bias bank, DAC and comparator
are still schematics. The first sixteen rows are the specification's; the
rest are the project's own (block benches and the design review's cases),
each at every corner or at the corner its reason names.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest code step between inputs of 0, 50, 100, 150 and 200 ps: codes rise strictly | at least 1 | 2 | LSB | tt sample 1 | 2 | 2 | met on the schematic |
| LSB before trim at the nominal pump code: within 20% of 25 ps | at least 20, at most 30 | 27.451 | ps | slow_cold | 22.581 | 27.451 | met on the schematic |
| from the stop edge to a valid code, with the converter reset and armed again | at most 200 | 144.51 | ns | slow_hot | 144.43 | 144.51 | met on the schematic |
| every supply and reference at 5 MS/s | at most 800 | 603.26 | uW | tt | 603.26 | 603.26 | met on the schematic |
| largest \|DNL\| after gain trim over 0.5 to 20 ns | at most 0.5 |  | LSB |  |  |  | not measured |
| single-shot RMS error, quantization included, worst over 0.5 to 20 ns | at most 15 |  | ps |  |  |  | not measured |
| largest \|model code - transistor code\| over sixteen intervals | at most 2 |  | LSB |  |  |  | not measured |
| LSB at the highest pump code | at most 10 |  | ps |  |  |  | not measured (stretch) |
| single-shot RMS error at the 10 ps setting | at most 8 |  | ps |  |  |  | not measured (stretch) |
| largest \|INL\| after gain and offset trim over 0.5 to 20 ns | at most 1 |  | LSB |  |  |  | not measured (stretch) |
| self-checking bench of the SAR logic against the model | at most 0 |  |  |  |  |  | not measured |
| conversions that the logic bench checked | at least 1024 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| violations after the stock OpenROAD flow's detailed route | at most 0 |  |  |  |  |  | not measured |
| worst setup and hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup and hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| codes at 0-200 ps in 50 ps steps rise strictly, at the slow and fast corners | at least 1 | 1 | LSB | slow_cold | 1 | 2 | met on the schematic |
| U stays low (share of VDD/2) when a second hit comes after the conversion's stop | at most 0.1 | 0.00012194 |  | fast_hot | 8.9598e-05 | 0.00012194 | met on the schematic |
| turn-on overlap T_on of U and D: 0.25 ns, at most 20% short of it | at least 200, at most 400 | 232.56 | ps | tt | 232.56 | 365.84 | met on the schematic |
| turn-on overlap T_on of U and D at fast_hot, where the gate chain is shortest | at least 200, at most 400 | 163.24 | ps | fast_hot | 163.24 | 163.24 | missed on the schematic |
| P source at the top of the plate range, 22 uA in (4x mirror) | at least 80, at most 96 | 89.365 | uA | fast_hot | 88.404 | 89.365 | met on the schematic |
| P sink at the bottom of the plate range, 22 uA in (4x mirror) | at least 80, at most 96 | 88.503 | uA | fast_hot | 87.727 | 88.503 | met on the schematic |
| IPUMP at PCODE 22 from 10 uA, within 5% | at least 20.9, at most 23.1 | 22.519 | uA | fast_hot | 22.153 | 22.519 | met on the schematic |
| review D5: IPUMP at PCODE 5 against 5 uA, from 10 uA through 10 Mohm | at least -5, at most 5 | 2.6979 | % | fast_hot | 0.7285 | 2.6979 | met on the schematic |
| review D5: IPUMP at PCODE 63 against 63 uA, from 10 uA through 10 Mohm | at least -5, at most 5 | 2.2744 | % | fast_hot | 0.65166 | 2.2744 | met on the schematic |
| review D5: LSB at PCODE 63, the highest pump code (the 10 ps setting) | at most 10 | 9.776 | ps | slow_hot | 7.9867 | 9.776 | met on the schematic |
| review D5: LSB at PCODE 4, the 100 ps setting | at least 100 | 121.88 | ps | fast_hot | 121.88 | 150 | met on the schematic |
| review R7: pump current within 0.025% after the largest PCODE changes (63 to 5, 5 to 63), against t_PCODE = 60 us | at most 60000 | 48842 | ns | slow_cold | 48842 | 48842 | met on the schematic |
| review R7: pump current within 0.025% after the supply ramp, against t_PCODE = 60 us | at most 60000 | 47995 | ns | slow_cold | 47995 | 47995 | met on the schematic |
| top plates after the bootstrapped reset from 0.3 V off VCM | at least -0.25, at most 0.25 | 3.3016e-05 | LSB | slow_hot | -5.797e-07 | 3.3016e-05 | met on the schematic |
| bit 6 cleared and bit 5 set: error 2.8 ns after the step | at least -0.25, at most 0.25 | -0.049493 | LSB | slow_hot | -0.049493 | -0.020952 | met on the schematic |
| right decision at +-0.5 LSB (the LSB measured on the top plates) after the opposite decision | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| right decision at 0.5 LSB in the half cycle after a 256 LSB input of the other sign | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| preamplifier bandwidth, at least 450 MHz (lowest at slow_cold, 567 MHz) | at least 450 | 567.2 | MHz | slow_cold | 567.2 | 952.22 | met on the schematic |
| comparator input offset in comparator LSB, 3 sigma about the mean over mismatch samples | at least -5, at most 5 | -4.1587 | LSB | tt, 3sigma of 30 samples | -4.1587 | 3.873 | met on the schematic |
| bit 9 against bits 0-8 plus one LSB (the 511 to 512 step less one LSB), every mismatch sample | at least -0.5, at most 0.5 | 0.30937 | LSB | tt sample 8 | -0.14556 | 0.30937 | met on the schematic |
| comparator noise with the latch, input-referred, an estimate from .noise | at most 0.25 | 0.1985 | LSB | slow_cold | 0.1985 | 0.1985 | met on the schematic |
| comparator noise with the latch, an estimate from .noise, at the other corners | at most 0.25 | 0.32651 | LSB | fast_hot | 0.24826 | 0.32651 | missed on the schematic |
| review R3: DAC residue at the LATCH edge, decisions within 16 LSB of the threshold, codes across 128, 256, 512, 768 | at most 0.25 | 0.037597 | LSB | slow_hot | 0.037597 | 0.037597 | met on the schematic |
| review R3: input less code after the last decision, across the carries: under 0 by a wrong decision | at least -0.25 | 0.47698 | LSB | slow_hot | 0.47698 | 0.47698 | met on the schematic |
| review R3: input less code after the last decision, across the carries: over 1 by a wrong decision | at most 1.25 | 0.52687 | LSB | slow_hot | 0.52687 | 0.52687 | met on the schematic |
| the logic in d_cosim converges on its target code with model analog blocks | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| review R4: no code 0 across the wrap of the bin, PCODE 22 | at least 1 | 71 |  | fast_hot | 71 | 71 | met on the schematic |
| review R4: one clean step of one bin across the wrap, PCODE 22 | at least 0.9, at most 1.1 | 1.006 |  | fast_hot | 1.006 | 1.006 | met on the schematic |
| review R4: no code 0 across the wrap of the bin, PCODE 4 (100 ps) | at least 1 | 49 |  | fast_hot | 49 | 49 | met on the schematic |
| review R4: one clean step of one bin across the wrap, PCODE 4 (100 ps) | at least 0.9, at most 1.1 | 1.0016 |  | fast_hot | 1.0016 | 1.0016 | met on the schematic |
| review R1: top plates at the end of the reset after a ~900-code conversion | at most 0.25 | 3.3685e-05 | LSB | slow_cold | 3.3685e-05 | 3.3685e-05 | met on the schematic |
| review R1: a short conversion's code after a long one, against before it | at least -1, at most 1 | 0 | LSB | slow_cold | 0 | 0 | met on the schematic |
| review R5: a hit just before READY is ignored, one just after converts right | at least -1, at most 1 | 0 | LSB | slow_hot | 0 | 0 | met on the schematic |
| review D2: reference kickback at each latch through the stated reference network | at most 0.1 | 0.055083 | LSB | slow_hot | 0.055083 | 0.055083 | met on the schematic |
| review R6: top-plate drift over 1.55 us armed, just inside the 1.6 us refresh | at most 0.25 | 0.17687 | LSB | fast_hot | 0.17687 | 0.17687 | met on the schematic |
| second review S2: top plates after the first reset, boosters discharged, plates 0.3 V off VCM | at most 0.25 | 7.5845e-05 | LSB | slow_cold | 7.5845e-05 | 7.5845e-05 | met on the schematic |

The transistor rows at each corner (same run; deadzone's five mismatch
samples are at typical, and no_dead_zone_corners holds the figure at the
other corners):

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| deadzone.min_step_lsb (at least 1) | 2 (5 samples) | 1 | 1 | 2 |
| gain.lsb_ps (20 to 30) | 25.0 | 27.5 | 27.5 | 22.6 |
| convtime.stop_to_ready_ns (at most 200) | 144.5 | 144.5 | 144.5 | 144.4 |
| power.total_uw (at most 800, tt) | 603 | | | |
| gain_fine.lsb_ps at PCODE 63 (at most 10) | 8.8 | 9.7 | 9.8 | 8.0 |
| gain_coarse.lsb_ps at PCODE 4 (at least 100) | 135 | 150 | 148 | 122 |

At the slow corners the 50 ps input steps are about 1.8 LSB, so a step of
1 LSB is the quantisation's lower case, not a dead zone. Beside the codes,
deadzone prints the pump's charge per 50 ps step (min_step_mv): 0.81 to
1.21 mV over the corners and samples in this run, a wider spread than the
1.12 to 1.25 mV of the same bench with its conversions 162.5 ns apart
(commit 51e45c9); the codes step by 2 LSB in every sample at tt. Power at tt is 577 uW from VDD (IBIAS
included), 17 uW from VREFP, 9 uW returned into VREFN and 0.2 uW into VCM,
each counted by its magnitude: 603 uW. The SAR logic runs in d_cosim and
draws no current; with an estimate of ~100 uW for it the total is ~700 uW.

![One conversion at tt](doc/plots/conversion_tt.png)

The plot (doc/plots/conversion_tt.png, made by `make plots` from the
convtime bench at tt) shows a hit 1.0 ns before a CLK edge: U from the hit,
the overlap with D at the stop, the top plates stepping and converging under
ten comparator decisions, VALID as the reset starts, RST_TOP, the preset and
READY.

## The drawn pump

![The pump's layout](doc/plots/pump_layout.png)

The pump core (mirrors, cascodes, steering switches and their drivers) is
drawn by layout/petac_pump.py from the kit's PCells and wired with gdstk;
its gate filters stay a schematic block beside it (petac_pump_filter). It
takes 13,655 um2 (signoff's petac_pump.area_um2). The four P-source units
and the four N-source units are interleaved in one row in common-centroid
order with dummies at both ends, the sink units likewise, and the U and D
switch paths are mirror images. `signoff run signoff/petac_pump.toml` checks DRC, LVS, extraction
and the pump_current row at every corner, and a planted layout fault
(tests/faults/pump_swapped_unit.patch). The plot is made by `make
layout-plot` from the GDS.

The converter benches simulate Magic's extraction with the fingers merged
back into multi-finger devices (`make pump-netlist`, layout/reduce_fingers.py):
Magic extracts every finger as a device of its own, which made each
conversion 1.7 times slower, and merging parallel fingers leaves the
currents and every extracted capacitor as they are.

## Interface

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -20 to 85 C; the analog blocks (the SAR logic runs in d_cosim and draws none yet) |
| VREFP, VREFN | reference | 0.725 V and 0.375 V (Vr = 0.35 V); each from a source of at most 1 ohm, decoupled by at least 2 nF at the pin, with at most 1 ohm of line between the capacitor and the pin |
| VCM | reference | 0.55 V; from a source of at most 10 ohm, decoupled by at least 500 pF at the pin |
| IBIAS | current in | 10 uA into the pin from a source of at least 10 Mohm (a cascoded mirror); the benches use 10 to 20 Mohm |
| HIT | in | the hit; its rising edge starts the interval |
| CLK | in | 160 MHz counter clock; the first delayed edge whose mid tap saw the hit stops the interval |
| CLKC | in | 160 MHz conversion clock for the logic, a fixed phase from CLK (the benches use 3.7 ns) |
| EN | in | high arms the converter; low holds the logic in reset. Low for at least t_PCODE = 60 us after power-up or a PCODE change |
| PCODE[5:0] | in | pump current code, IPUMP = PCODE x 1 uA, 4 to 63; change only while EN is low |
| CODE[9:0] | out | the code, 0 for the shortest interval; 1023 is overflow |
| VALID | out | CODE is valid (rises as the reset after a conversion starts) |
| READY | out | armed: the next hit is taken |
| STOP | out | the stop flip-flop, buffered: CODE is measured to this delayed CLK edge |

PCODE sets the LSB: 22 is the nominal 25 ps code (used at every corner for
"before trim"), 63 gives the finest LSB (at most 10 ps at every corner) and
4 the 100 ps setting (at least 100 ps at every corner). The bias bank runs
whether EN is high or low, and its gate filters settle slowly: after
power-up or a PCODE change, EN must stay low for t_PCODE = 60 us (the
biasstep bench gives 49 us at slow_cold, the slowest corner).

The references must settle inside each decision, since the SAR has no
redundancy: a bit-9 step draws ~1.4 pC from VREFP and returns as much to
VREFN, and the refsettle bench holds the error at every latch to 0.1 LSB
through exactly the network above. The benches model it as an ideal source
behind the stated resistance, the decoupling capacitor and 1 ohm of line
(benches/tdc_fixture.inc), and feed HIT, CLK and CLKC through a two-inverter
driver of kit devices (benches/drivers.inc).

## Using it

    make          # builds the SAR logic, runs the gain bench at tt: two codes and the LSB
    make test     # builds everything from source, draws and extracts the pump, runs the logic's own test and `signoff run` on each configuration in signoff/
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
| layout/ | the pump's gdstk script, the finger merge for its extraction, the layout plot |
| benches/ | plain ngspice decks: the specification's rows (deadzone, gain, convtime, power), the review's tests and a bench for each block |
| sizing/ | gm/ID, threshold, fT and delay sweeps in ngspice, and their generated tables |
| signoff/ | petac.toml (the converter), petac_pump.toml (the drawn pump), the locked limits (equal copies), pending (open items) |
| crossings/ | the crossing corners' configuration, for `make crossings` |
| tests/ | the logic's own testbench, planted faults (tests/faults/) |
| doc/ | operation.md (how it works), design_review.rst (the review table), crossings.md, failures.md (each design failure, cause and fix), plots/ |

## Run times

The whole CI (`bash .ci/run` in a fresh clone, 8 cores, commit 12080c2)
took 1157 s of wall time and 5644 s of CPU time (94 CPU-minutes, user and
sys of everything it ran); on a 2-core machine expect about 50 minutes.
`signoff run signoff/petac.toml` took 807 s for its rows and 323 s for its
two planted faults, `signoff run signoff/petac_pump.toml` about 30 s.

Almost all of it is whole-converter transients, each ~50-150 s of CPU on a
loaded machine (about half that on an idle one). Per bench, summed over its
runs in that CI run:

| bench | runs | CPU s | what it holds |
|---|---|---|---|
| deadzone | 8 (5 samples at tt, 3 corners) | 1248 | no_dead_zone, no_dead_zone_corners |
| deadzone under the planted turn-on fault | 5 | 817 | the listed miss (signoff/pending) |
| carries | 1 (slow_hot) | 401 | review R3 |
| comp_offset | 30 samples | 379 | comparator offset, 3 sigma |
| gain, gain_fine, gain_coarse | 4 each | 875 | gain, the LSB at PCODE 63 and 4 |
| biasstep | 1 (slow_cold) | 233 | review R7 |
| convtime | 4 | 200 | conversion_time |
| residue, drift, wrap25, wrap100, power, rearm, coldstart, refsettle | 1 each | 1026 | their review cases, power |
| block benches (pfd, pump, bias, cdac, comp, comp_noise) | 4 to 14 | 319 | the block rows |
| pfd_block under the planted turn-on fault | 3 | 72 | pfd_turn_on |

What keeps it there: the converter benches start the first conversion
~88 ns after EN (SETTLE_CYCLES is 2, since nothing moves at EN), run CLK
only around each hit, save only the nodes they read and stop after the last
code; the pump's extraction has its fingers merged back (1.7 times faster
than Magic's netlist as it comes); and benches that judge codes and times
run at reltol 5e-4 (37% less CPU for deadzone's codes, unchanged), while
those with analog figures in fractions of an LSB keep 1e-4. A converter
bench runs only at the corner that its case names unless a row asks for
every corner (doc/failures.md has the first run, at 167 CPU-minutes).
