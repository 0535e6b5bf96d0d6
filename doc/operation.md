# How petac works

petac measures the time from a HIT rising edge to the next 160 MHz CLK edge.
A charge pump puts a charge proportional to that interval straight onto the
top plates of a differential capacitor DAC, and a 10-bit SAR then finds the
DAC word that cancels it. The word is CODE. There is no sampling capacitor
of its own, so the pump current and the DAC's unit capacitor alone set the
LSB: T_LSB = Vr Cu / I, with Vr = VREFP - VREFN and I each pump output's
current (4 x PCODE x 1 uA).

This note walks through the blocks in signal order. Sizes and their reasons
are in the netlists, beside the devices.

## Phase-frequency detector (petac_pfd)

HIT clocks a hit flip-flop. CLK is buffered and runs down a delay line with a
mid tap (t_d/2) and an end tap (t_d). The mid tap clocks an arm flip-flop that
samples the hit flip-flop, and the end tap clocks a stop flip-flop that
samples the arm flip-flop. The stop is therefore the first delayed CLK edge
whose mid tap saw the hit, so the shortest interval is set by the delay line
and not by a flip-flop's recovery time, and a metastable arm flip-flop has
the mid-to-end gap to resolve.

U is hit AND NOT DONE, D is stop AND NOT DONE. DONE is hit AND stop, delayed
by the turn-on time T_on and held in a set-reset latch. U and D overlap for
T_on after the stop edge, so the pump's switches are fully on before either
path turns off, which removes the dead zone. The overlap's up and down
charges cancel, so T_on does not enter the gain.

No flip-flop is cleared by DONE. Later HIT and CLK edges do nothing until the
logic drops ARM_N and re-arms the detector. STOP is the stop flip-flop's
output, buffered, so that a user can take the coarse counter at the same
delayed edge that CODE is measured to; the hit flip-flop carries a matching
dummy load.

## Charge pump (petac_pump)

IPUMP from the bias bank is sunk by a cascoded NMOS diode, which mirrors 1:4
into the P and N sinks and, through a PMOS diode branch, into the P and N
sources. Each of the four output currents always flows, and a switch pair
steers it either to its top plate or to VCM, so the current sources never
collapse between conversions.

| phase | P side (OUTP) | N side (OUTN) |
|---|---|---|
| U (the interval) | P source in | N sink out |
| D (the overlap) | P sink out | N source in |

The cascode gates are made inside the pump from small diodes fed by copies
of IPUMP, so they follow the current: PCODE spans 5 to 63, and a cascode
gate held at one voltage starved the mirrors at the top of that range and
pushed the diode's own cascode out of saturation at the bottom. The pump
has no cascode-bias ports, and the bias bank's VCASN branch is gone.

The mirror gates reach the output devices through RC filters (155 kohm and
15 pF, a pole near 60 kHz with the units' gates), because noise of the bias
bank and of the diodes moves the P source and the N sink together and adds
coherently on the differential charge. Below the pole a gate line carries
its resistor's thermal noise as kT/C, so the capacitors are large and the
resistors small. The NMOS units and diodes are 15 x 3 um for their flicker
noise, the PMOS units 50 x 1 um (W/L = 50 for the headroom at 1.08 V), and
every unit is its own instance so that each has its own mismatch draw.

## Capacitor DAC (petac_cdac)

Each side has bits 0 to 9 of 2^k unit capacitors (2.0 x 2.0 um cap_cmim,
about 6.3 fF) and one dummy unit: 1024 units a side. A bit at 1 moves its
bottom plates from VREFP to VREFN on the P side and from VREFN to VREFP on
the N side. In the netlist each bit is one cap_cmim with the area and the
perimeter of its 2^k units, which gives the exact nominal value and, in this
kit's model, the mismatch of 2^k independent units.

The bottom-plate drivers are inverters between the VREFN and VREFP rails
with full-swing gates. Bits 9 to 7 scale with their capacitance and settle
over their two cycles; bits 6 to 0 are 2.5 times stronger, because bit 6's
clearing step and bit 5's own step both fall into bit 5's single cycle.

The reset switches to VCM are NMOS devices with a bootstrapped gate, one
bootstrap for both sides, so both switches open at the same instant and
their charge injection is common mode. A transmission gate at VCM = 0.55 V
would be below threshold at the slow, cold corner. The bootstrap capacitor
charges only while RST_TOP is low, which is why the logic holds RST_TOP low
for two cycles after a long EN low before the first reset.

## Comparator (petac_comp)

A cascoded NMOS-input preamplifier with resistor loads drives a StrongARM
latch, and the latch a NOR set-reset latch. Q is 1 when INP is above INN at
the rising edge of LATCH. While LATCH is high the StrongARM evaluates; while
it is low its four nodes are reset high and the SR latch holds Q, so Q
keeps the last decision until the next LATCH, however long that takes.
Buffers between the StrongARM and the SR latch give its two outputs equal
loads whatever Q holds (a NAND latch on them directly gave the latch a
memory of several mV). The preamplifier also keeps the latch's kickback off
the top plates. Its input capacitance adds to the plates, so the LSB at the
comparator is 2 Vr Cu / Ct with Ct the whole top-plate capacitance (about
0.57 mV at typical), not the DAC's alone.

Bias. VBNC is the gate of the bias bank's 3 uA NMOS diode (1.2u/1u, 2.5
uA/um at every corner). The tail, the keep-alive and the cascode bias
mirror it at the same L = 1 um, their ratios by width. The tail is 68
units, 204 uA. The input pair is long-channel (L = 1 um), so its Vgs stays
low at VCM and the tail keeps headroom at the slow, cold corner (0.20 V on
the tail node there, comp_block). The cascodes' gate, vcas, sits a
replica's Vgs plus 0.14 V above the tail node (1.5 uA through 100 kohm),
so the pair keeps 0.16-0.21 V of Vds at the four corners.

PRE_ON. The preamplifier draws its tail current only while the logic's
PRE_ON is high: from the start of a conversion, a cycle and a half before
its first LATCH, to the end of its last decision, 87.5 ns of every 200 ns
at 5 MS/s. More tail current so buys noise at less than half its static
power. A switch in the tail's drain turns it, so the mirror's gate and
source stay put; a 3 uA keep-alive holds the tail node and vcas near their
working levels in between. The turn-on moves the floating top plates by
6-11 mV in common mode and under 0.06 LSB differentially (comp_settle).

The turn-on's charge. The switch takes the tail mirror from triode (drain
at VSS) to saturation, and the mirror's channel gives up charge to VBNC,
whose only restoring force is the 3 uA diode. Uncancelled, VBNC rose 50-74
mV and was still 20-34 mV high at the first LATCH, 9.8 ns later; the tail
ran 40-50% high and sank the preamplifier's outputs to 0.40-0.48 V, so the
first decision took 1.5-1.9 ns at 0.5 LSB at the slow corners, after the
logic had taken CMP (doc/failures.md). A canceller undoes it: an NMOS with
its gate on VBNC and its source and drain driven, by an inverter from the
switch's gate, from VDD to VSS as the switch turns on. Its channel forms as
the mirror's shrinks, at the same gate voltage, so the two charges track
over the corners; about 1 pF of gate on VBNC holds what is left. VBNC is
within -2.1 to +1.6 mV of its level at the first LATCH at the four corners,
and the first decision after a long wait is as fast as a settled one to
within 25 ps (comp_settle and comp_block at 21 fF on Q: 1.20 against 1.18
ns at slow_hot). The same happens in reverse at the turn-off.

Bandwidth. A gate capacitor on each output, rather than a MIM capacitor,
sets the preamplifier's pole and so its integrated noise: gate oxide grows
at the fast corner where the load resistors and MIM capacitors shrink, so
the pole spreads less (508-651 MHz over the four corners, 468 MHz at the
fast-devices, slow-passives crossing; at least 450 MHz is asked), and the
noise at the fast, hot corner is lower for the same current. The gain runs
from 7.2 (fast_hot) to 10.5 (slow_cold).

## Bias bank (petac_bias)

The 10 uA IBIAS is sunk by a self-cascoded NMOS pair and copied into a PMOS
reference of ten 1 uA units, which feeds a binary current DAC (1, 2, 4 ... 32
units) switched by PCODE[5:0]: IPUMP = PCODE x 1 uA. The bits switch at
the unit gates, so an unselected unit leaks nothing into IPUMP. A separate
3 uA diode makes VBNC, the comparator's tail reference, and a 5 uA PMOS
diode VCASP, the gate of the bank's own PMOS cascodes. The bank runs
whether EN is high or low; PCODE may change only while EN is low, and EN
then stays low for t_PCODE (60 us) while the pump's filtered gates settle.

## SAR logic (rtl/petac_sar.sv)

The logic runs as RTL in ngspice's d_cosim between bridges; its timing is in
rtl/README.md. After EN rises it waits two cycles, recharges the reset
switches' boosters, resets the top plates to VCM with the DAC at the
pedestal word 32, releases the reset, presets the word to 512 and then arms
the detector with READY. DONE passes two synchroniser stages, fourteen
compare cycles decide the ten bits (bits 9 to 6 two cycles each), and the
code is latched with VALID as the next reset starts. With no hit for 256
cycles the logic resets and presets again, because the top plates float
while armed and leak at the fast, hot corner.

## Bench sources

The benches feed HIT, CLK and CLKC through a two-inverter driver of kit
devices from its own rail, IBIAS from a current source of ~20 Mohm, and the
references through the network that README.md's interface table states.
