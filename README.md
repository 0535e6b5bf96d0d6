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

RESULTS_PLACEHOLDER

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
takes PUMP_AREA um2. The four P-source units and the four N-source units
are interleaved in one row in common-centroid order with dummies at both
ends, the sink units likewise, and the U and D switch paths are mirror
images. `signoff run signoff/petac_pump.toml` checks DRC, LVS, extraction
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
| VDD, VSS | supply | 1.08 to 1.32 V; the analog blocks (the SAR logic runs in d_cosim and draws none yet) |
| VREFP, VREFN | reference | 0.725 V and 0.375 V (Vr = 0.35 V); each from a source of at most 1 ohm, decoupled by at least 2 nF at the pin, with at most 1 ohm of line between the capacitor and the pin |
| VCM | reference | 0.55 V; from a source of at most 10 ohm, decoupled by at least 500 pF at the pin |
| IBIAS | current in | 10 uA into the pin from a source of at least ~20 Mohm (a cascoded mirror) |
| HIT | in | the hit; its rising edge starts the interval |
| CLK | in | 160 MHz counter clock; the first delayed edge whose mid tap saw the hit stops the interval |
| CLKC | in | 160 MHz conversion clock for the logic, a fixed phase from CLK (the benches use 3.7 ns) |
| EN | in | high arms the converter; low holds the logic in reset |
| PCODE[5:0] | in | pump current code, IPUMP = PCODE x 1 uA; change only while EN is low |
| CODE[9:0] | out | the code, 0 for the shortest interval; 1023 is overflow |
| VALID | out | CODE is valid (rises as the reset after a conversion starts) |
| READY | out | armed: the next hit is taken |
| STOP | out | the stop flip-flop, buffered: CODE is measured to this delayed CLK edge |

PCODE sets the LSB: 22 is the nominal 25 ps code (used at every corner for
"before trim"), 63 gives the finest LSB and PCODE_COARSE the 100 ps setting.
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

TIMES_PLACEHOLDER
