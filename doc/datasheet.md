# petac datasheet

petac is a time-to-digital interpolator for detector-readout chips on IHP
SG13G2. It measures the interval from a HIT rising edge to the next 160 MHz
CLK edge, so that a channel's coarse counter can be refined inside its
6.25 ns bin. The interval is turned into charge by a differential charge
pump that feeds the top plates of a 10-bit SAR converter's capacitor DAC
directly, and the SAR then finds the DAC word that cancels the charge. The
LSB is 25 ps at the nominal pump code and can be set from about 10 ps to
over 100 ps with the 6-bit pump code PCODE.

This datasheet is for a designer who places petac on a chip. How the blocks
work is in doc/operation.md, and why they are sized as they are is in the
netlists under cells/.

## Block diagram

```
          +-------+  U,D   +--------+   TOPP    +--------+        +--------+
 HIT ---->|  PFD  |------->|  PUMP  |---------->|  CDAC  |------->|  COMP  |--> CMP
 CLK ---->| taps, |        | 4 x I  |   TOPN    | 2 x 10b|        | pre +  |
          | T_on  |--> STOP+--------+           +--------+        | StrongARM
          +-------+           ^ IPUMP           ^ B[9:0], RST_TOP  +--------+
  ARM_N, HIT_EN ^  | DONE     |                 |                      ^ LATCH
                   v          |                 |                      |
          +------------------------------------------------------------+
          | SAR control (rtl/petac_sar.sv), on VDDD                    |<-- CLKC, EN
          +------------------------------------------------------------+--> CODE[9:0], VALID, READY
          +--------+
 IBIAS -->|  BIAS  |--> IPUMP = PCODE x 1 uA (pump outputs 4x), bias lines
 PCODE -->|  bank  |
          +--------+
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | analog blocks, 1.08 to 1.32 V |
| VDDD | supply | SAR logic, at the same voltage as VDD, from its own pin |
| VSS | ground | common to both |
| VREFP, VREFN | reference | 0.725 V and 0.375 V (Vr = 0.35 V) |
| VCM | reference | 0.55 V, the top plates' reset level |
| IBIAS | current in | 10 uA into the pin |
| HIT | in | its rising edge starts the interval |
| CLK | in | 160 MHz counter clock; its delayed edge stops the interval |
| CLKC | in | 160 MHz conversion clock of the logic |
| EN | in | high arms the converter, low resets the logic |
| PCODE[5:0] | in | pump current code, 4 to 63 |
| CODE[9:0] | out | the code; 1023 is overflow |
| VALID | out | CODE holds a new result |
| READY | out | armed: the next hit is taken |
| STOP | out | the delayed CLK edge that CODE is measured to |

## Interface

**Supplies.** VDD and VDDD are separate pins so that the logic's switching
current, which follows CLKC at a random phase to the hits, does not flow
in the analog supply. Both sit at the same voltage (the benches feed each
from its own source at the corner's supply).

**References.** The SAR has no redundancy, so each reference must settle
within a decision. A bit-9 step draws about 1.4 pC from VREFP and returns
as much into VREFN in under a nanosecond.

| reference | value | source | decoupling at the pin | line |
|---|---|---|---|---|
| VREFP | 0.725 V | at most 1 ohm | at least 2 nF | at most 1 ohm |
| VREFN | 0.375 V | at most 1 ohm | at least 2 nF | at most 1 ohm |
| VCM | 0.55 V | at most 10 ohm | at least 500 pF | at most 1 ohm |

Through exactly this network the reference error at any latch is 0.059 LSB
at slow_hot (refsettle on the extracted DAC, CI run of commit e4514b7, limit
0.1 LSB). With 10 ohm and 1 nF it was 0.51 LSB (schematic DAC).

**Bias.** IBIAS is 10 uA into the pin from a source of at least 10 Mohm (a
cascoded mirror). The bias bank runs whether EN is high or low.

The precision figures are for an IBIAS with no noise of its own beyond its
source resistance: the model takes the pump's noise from .noise with an
ideal 10 uA beside 20 Mohm. IPUMP is PCODE x IBIAS / 10 and the pump's gate
filters pass everything below their pole near 60 kHz, so the pin current's
relative noise there, flicker noise included, reaches the pump's current in
proportion and adds to the pump's part of the precision. The room for it is
the limit less the worst model figure in quadrature, sqrt(15^2 - 13.15^2) =
7.2 ps at 20 ns (slow_hot, CI run of commit e4514b7), where U is on for at
most 21.8 ns (t_u is at most 1.79 ns). The source must therefore keep the
pin current's relative noise, RMS from 1 Hz to about 60 kHz, under
7.2 ps / 21.8 ns = 3.3 x 10^-4, which is 3.3 nA RMS at 10 uA. For white
noise that is about 11 pA/sqrt(Hz), over the pole's noise bandwidth of
pi/2 x 60 kHz. The band starts at 1 Hz, as in the precision figures, so the
source's devices are sized for their flicker noise and not only for their
output resistance.

**Clocks.** CLK and CLKC are 160 MHz. CLKC has a fixed phase to CLK (the
benches use 3.7 ns). HIT, CLK and CLKC are expected from standard-cell
buffers; the benches drive HIT and CLK through a two-inverter driver of kit
devices with about 20 fF of line. CLKC reaches only the logic, so the
benches give it as a 30 ps ramp at the pin.

**PCODE and EN.** IPUMP is PCODE x 1 uA and each pump output carries four
times that. PCODE 22 gives about 25 ps, 63 the finest LSB (at most 10 ps at
every corner) and 4 the 100 ps setting (at least 100 ps at every corner).
The pump's gate filters settle slowly, so after power-up or a PCODE change
EN must stay low for t_PCODE = 60 us (49 us at slow_cold, biasstep).

## Timing

A conversion runs as follows (the convtime bench at every corner, CI run of
commit e4514b7; CLKC cycles are 6.25 ns).

| event | when |
|---|---|
| EN rises | the logic leaves reset through two synchroniser stages |
| first READY | 78.3 to 79.2 ns after EN over the corners |
| HIT | while READY is high; its rising edge starts the interval |
| STOP | the first CLK edge, delayed by about 1 ns, whose mid tap saw the hit |
| VALID, CODE | 101.3 to 102.2 ns after STOP; CODE stays until the next conversion starts or EN falls |
| READY again | 145.0 to 146.0 ns after STOP |

CODE and VALID change together on a falling edge of CLKC and must be
sampled on CLKC's next rising edge, by a register clocked by CLKC. VALID is
not a strobe for CODE: in the routed logic VALID settles 1.197 ns and the
slowest CODE bit 1.499 ns after the falling edge at the slow corner (flow
bench, flow/README.md), so a register clocked by VALID's rising edge can
take the previous code. The flow times both to settle at least 1 ns before
the rising edge.

READY high means that the next HIT is taken. Hits while READY is low are
ignored and raise no STOP. Every STOP gets a CODE, so the coarse counter
should be captured on STOP.

A channel that sees no hit for 256 cycles (1.6 us) refreshes its top plates
so that leakage cannot move them: READY and the PFD's hit enable fall five
cycles before the refresh, a hit already taken is still converted, and the
refresh (reset, release and preset) takes seven cycles. A quiet channel is
therefore not ready for twelve cycles in every 263, about 5% of its time. EN low stops everything at once; a
conversion under way is lost and VALID falls.

The shortest interval that converts is the end tap of the delay line less
its mid tap (about 0.5 ns), so CODE never reaches 0: the code at the start
of a bin is the pedestal of 32 plus the turn-on offset.

## Results at each corner

Corners: tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss,
1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C). Every figure is from the CI
run of commit e4514b7 (`signoff run signoff/petac.toml`, its spec/values.csv
and the benches' logs). The source column says what was simulated:
*extracted* is the whole converter with the pump and the DAC drawn and
extracted and the PFD, bias bank, pump filters and comparator as
schematics, *model* is the Python model with its parameters from block
simulations at that corner (pump, PFD, DAC and comparator, with the pump and
the DAC extracted), *logic* is the RTL or its routed netlist.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | source |
|---|---|---|---|---|---|---|
| LSB before trim, PCODE 22 (ps) | 20 to 30 | 25.3 | 27.3 | 27.3 | 22.9 | extracted |
| codes at 0-200 ps rise strictly (smallest step, LSB) | at least 1 | 2 (5 samples: 2, 2, 2, 2, 2) | 1 | 1 | 2 | extracted |
| stop to ready (ns) | at most 200 | 145.5 | 146.0 | 146.0 | 145.0 | extracted |
| power at 5 MS/s (uW) | at most 800 | 756.6 | | | | extracted and logic |
| DNL after gain trim, 0.5-20 ns (LSB) | at most 0.5 | 0.160 (worst of 5 samples) | 0.035 | 0.040 | 0.045 | model |
| single-shot precision, worst over 0.5-20 ns (ps) | at most 15 | 12.0 | 13.1 | 13.1 | 12.3 | model, noise estimated, noiseless IBIAS (Interface, Bias) |
| model against transistor codes, sixteen intervals (LSB) | at most 2 | 1 | 1 | 1 | 1 | model and extracted |
| LSB at PCODE 63 (ps) | at most 10 (stretch) | 8.9 | 9.7 | 9.8 | 8.1 | model |
| LSB at PCODE 63 (ps) | at most 10 (review D5) | | 9.70 | 9.70 | | extracted |
| precision at PCODE 63 (ps) | at most 8 (stretch) | 4.2 | 4.7 | 4.9 | 4.3 | model, noise estimated, noiseless IBIAS (Interface, Bias) |
| INL after gain and offset trim (LSB) | at most 1 (stretch) | 0.59 | 0.46 | 0.74 | 0.68 | model |
| LSB at PCODE 4 (ps) | at least 100 | | | | 122.6 | extracted |
| turn-on overlap T_on (ps) | 200 to 400 | 259 | 291 | 288 | 336 | schematic PFD |
| VDD noise for 2 ps of stop-edge shift (mV, peak) | at least 3 | 10.1 | 5.6 | 3.5 | 17.3 | schematic PFD and bias |
| stop-edge jitter (ps RMS) | 2 (budget line) | 1.46 | 1.64 | 1.67 | 1.32 | schematic PFD, estimate from .noise |
| comparator noise (LSB) | at most 0.25 | 0.193 | 0.159 | 0.233 | 0.250 | schematic, estimate from .noise |
| comparator's first decision after PRE_ON, Q read 1.345 ns after LATCH (ns, rising and falling) | right at the read | | 1.03, 1.18 | 1.05, 1.20 | | schematic comparator, extracted DAC |

No figure misses its limit; the stretch rows gate nothing. CI holds the LSB
at PCODE 63 at the slow corners, where the pump's current is least, and the
LSB at PCODE 4 at fast_hot, where it is largest. The turn-on offset, which
is taken before trim and binds nothing, makes the pump's charge that of an
interval 1.45 ns (fast_hot) to 1.79 ns (slow_cold) longer than the input
(model, t_u): U's extra width from the delay line and the overlap.

The comparator's first decision after a long PRE_ON low is right at the
logic's earliest sample, 1.345 ns after LATCH, with CMP loaded by its routed
21 fF (comp_settle, at both slow corners). A user's worst sequence around
code 512 converts right: at PCODE 63, slow_hot, after 1.5 us with PRE_ON
low, an input of 511.34 LSB after code 451 (CMP held at 1) gives 511 and
one of 512.68 LSB after code 452 (CMP held at 0) gives 512, with first
decisions of 1.15 and 1.00 ns (idle512).

The precision at 20 ns, where it is worst, breaks down as follows at tt
(model, each part alone, in time): the pump's current noise 8.0 ps, of which
6.7 ps remains from 1 kHz up; quantization 7.3 ps; the comparator's noise
4.9 ps; the stop edge's jitter 1.5 ps; kT/C of the reset 1.5 ps. At slow_hot,
the worst corner (13.1 ps), they are 8.0, 7.9, 6.4, 1.7 and 1.7 ps. The
pump's and the comparator's noise and the jitter are estimates from .noise,
since ngspice has no noise in a transient. The pump's spectrum is
integrated from 1 Hz: slower flicker noise acts as a drift of the gain over
a run of about a second. Taken apart by device at tt, the pump's part is
mostly its gate filters' resistors (their kT/C below the 60 kHz pole), the
bias bank (5 ps, 6 ps at slow_cold) and the output units' thermal noise
(about 4 ps); the NMOS mirrors' flicker noise, the largest part before the
units grew to 15 x 3 um, is now small.

**Gain trim.** The LSB before trim is set by PCODE and moves with the
corner (22.9 to 27.3 ps at PCODE 22, gain bench). The user trims it either by choosing
PCODE so that the LSB lands on the wanted value, or by scaling CODE
digitally with the measured LSB (from a code-density test against the
counter clock). DNL and precision are taken after that scale; INL after
the scale and an offset.

## Curves

![Code against interval](plots/code_vs_interval.png)

![DNL and INL](plots/dnl_inl.png)

![Precision against interval](plots/precision.png)

![LSB against PCODE](plots/lsb_vs_pcode.png)

The first three are the model at tt (model bench, CI run of commit e4514b7);
the last is the transistor gain benches at PCODE 22 (every corner), 63 (the
slow corners) and 4 (fast_hot), from the same run. `make model-plots` makes them with
doc/plots/plot_model.py from the run folders of the last `make test`.
One conversion on transistors is plotted in doc/plots/conversion_tt.png.

## Power by rail

At tt, 5 MS/s, PCODE 22, CLK running (power bench, CI run of commit e4514b7):

| rail | uW |
|---|---|
| VDD (analog blocks, IBIAS's 10 uA included) | 550.8 |
| VREFP | 21.6 |
| VREFN (returned) | 11.2 |
| VCM (returned) | 0.2 |
| VDDD (logic, from its placed netlist at a 5 MS/s activity) | 172.8 |
| total, each rail by its magnitude | 756.6 |

The comparator's preamplifier (204 uA) is biased only while PRE_ON is high,
from a cycle and a half before a conversion's first LATCH to its last, about
44% of the time at 5 MS/s; a 3 uA keep-alive holds its tail node between
conversions. The pump's two 88 uA sources run all the time, since its
currents must be settled when a hit comes.

The logic's share is measured by flow/logic_power.sh: synthesis on the kit's
cells, placement and clock tree as in the flow, an Icarus run of the placed
netlist at a hit every 200 ns for the activity, and OpenSTA's report_power
at the typical corner. Its clock network is 73 uW of it; trees are built
only on the clock and on the two gated nets over the kit's fanout limit.

## Supply noise

VDD and VDDD are separate pins. The stop edge moves by 0.12 to 0.57 ps per
mV of VDD over the corners (ripple bench, most at slow_hot), so VDD noise
must stay under 3 mV peak for 2 ps. VDDD's noise does not reach the delay line.

## Layout

![The pump's layout](plots/pump_layout.png)

The pump core (mirrors, cascodes, steering switches and their drivers) is
drawn by layout/petac_pump.py from the kit's PCells and wired with gdstk; it
takes 13,454 um2 (157 x 86 um, an aspect ratio of 1.83). A two-row drawing
of 116 x 105 um (12,171 um2, 1.11) also passed DRC and LVS, but on its
extraction the bias-step bench at slow_cold ran for over 20 minutes (the
pump's VCP line sits at 0.14 V at PCODE 63 there and holds the time step
down), so the single-row drawing stays until VCP is resized. The four P-source units and the four N-source units are
interleaved in one row in common-centroid order with dummies at both ends,
the sink units likewise, and the U and D switch paths are mirror images.
Its gate filters (petac_pump_filter) stay a schematic beside it. `signoff
run signoff/petac_pump.toml` checks DRC, LVS, extraction and the pump
current at every corner. The converter benches simulate Magic's extraction
with its parallel fingers merged (`make pump-netlist`) into copies of one
finger, which the kit's model sees as it sees Magic's separate fingers
(a merged multi-finger device would lose part of its gate fringe
capacitance); convtime at tt gives the same code on both netlists.

![The DAC's layout](plots/cdac_layout.png)

The DAC (both arrays, their bottom-plate drivers and predrivers, the reset
switches with their dummies and the boost) is drawn by layout/petac_cdac.py
from the kit's PCells and wired with gdstk; it takes 55,439 um2 (311.0 x
178.3 um, an aspect ratio of 1.74). Each side is 32 x 32 units of 1.93 x
1.93 um cap_cmim at a 4 um pitch in a ring of dummy units, each bit's units
spread symmetrically about the array's centre; the two sides are mirror
images side by side, with the reset block between them and the drivers in
one strip below. doc/operation.md describes the drawing. `signoff run
signoff/petac_cdac.toml` (CI run of commit e4514b7, SIGNOFF PASS) checks
DRC, LVS, extraction, bit 9 against bits
0-8 plus one LSB on the drawn arrays over ten mismatch samples
(cdac_msb_weight, -0.26 to 0.06 LSB; limit 0.5) and the carry sums of the lines' coupling to the
top plates (cdac_carry_coupling, 0.30 fF; limit 0.6 fF), and catches a
unit of bit 9 wired to bit 8's line both by LVS and by cdac_msb_weight.
Magic extracts the drawn DAC (capacitance only, 2,313 units) in about 8 s;
`make cdac-netlist`, with the drawing's PCells and the merge, takes about a
minute. The converter benches simulate the extraction with each bit's units
merged into one cap_cmim of their summed area and perimeter and every wiring
capacitor kept; convtime at tt gives the same code on Magic's netlist as
extracted and on the merged one (cdac_merge_code).

The routed SAR logic takes 5,309 um2 of cells (381
cells) in a 130 x 130 um block (flow bench).

## Porting note

petac ports the time-to-analog converter and SAR of the thesis *CMOS
Technologies in Detector Readout Systems of Modern Particle Physics
Experiments*, section 3.1 ("Design of precise Time-to-Digital Converter"),
from 130 nm CMOS to SG13G2. The principle is kept: a PFD with a turn-on
overlap against the dead zone, a differential pump with switched source and
sink mirrors that charges the SAR DAC's own capacitors, and a reset of the
plates to VCM. The changes follow.

| | 130 nm design (thesis) | petac on SG13G2 |
|---|---|---|
| inputs | two inputs InU and InD, signed (U2) codes | HIT against the counter clock, one sign, a pedestal of 32 |
| DAC | 2.4 pF in all, merge-capacitor switching | 1024 units of 6.3 fF a side (6.5 pF), plain binary, one cap_cmim a bit with its units' area and perimeter |
| VCM | VDD/2, about 600 mV | 0.55 V, with the plates swinging between VREFN 0.375 V and VREFP 0.725 V |
| pump mirrors | gain-boosted wide-swing cascodes, an OTA on each | cascodes whose gates follow IPUMP inside the pump, no amplifier |
| pump bias | three 7-bit DACs, 0 to 250 uA | one 6-bit bank from a 10 uA pin, 16 to 252 uA a pump output (PCODE 4 to 63) |
| reset to VCM | switches with dummy switches, about 2.5 ns | bootstrapped NMOS switches, one booster for both sides, five cycles |
| turn-on overlap | about 200 ps | 0.2 to 0.4 ns over the corners |
| SAR control | asynchronous | synchronous at 160 MHz (CLKC), two cycles for bits 9 to 6 |

**Headroom.** With 1.08 V at the slow corners, a gain-boosted cascode with
an OTA leaves too little swing, so the pump's cascodes take their gates from
small diodes fed by copies of IPUMP. The plates swing 0.35 V about VCM, and
the output devices and cascodes keep about 0.15 V of Vds at the ends of
that range at slow_cold. A cascode gate held at one voltage starved the
mirrors at PCODE 63 and pushed the reference's own cascode out of
saturation at PCODE 5, which is why the gates follow the current.

**Bias.** The thesis sets the pump's current with a bias voltage from a DAC.
Here one 10 uA pin feeds a cascoded mirror bank whose six bits switch whole
units at their gates, so that an off bit leaks nothing at fast_hot, and the
mirror gates reach the pump through RC filters with a pole near 60 kHz.
These filters make the bank slow to settle, hence t_PCODE.

**Sizing.** The DAC is larger than the thesis's because this kit's cap_cmim
mismatch (1% over the square root of the area in um2) needs units of about
4 um2 for the MSB's DNL (3.72 um2 drawn, with 0.45 fF of strap coupling
that weighs with each unit), and the comparator's input pair adds 0.66 pF
to each plate.
The pump's NMOS mirror units are 15 x 3 um and its PMOS units 50 x 1 um, for
flicker noise and headroom, with fingers of at most 5 um, since this kit's
PSP model loses current on wider fingers. The reset switch is bootstrapped because a plain switch at 0.55 V
from 1.08 V has only 0.53 V of Vgs at the slow corners.
