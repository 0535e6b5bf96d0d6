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

The delay line and the turn-on delay are capacitor ramps discharged by
currents copied from the bias bank's VBD, so their delays follow C/I and not
the gates' speed, which moves with the supply and the corner. Each ramp's
capacitor hangs from VDD and its detector fires a PMOS threshold below VDD,
so the swing to the threshold does not depend on VDD either.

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

Each side has bits 0 to 9 of 2^k unit capacitors (1.93 x 1.93 um cap_cmim,
5.90 fF, which with the 0.45 fF that each drawn unit's straps couple to its
own bottom plate weighs 6.35 fF, about a 2.0 um unit's 6.3 fF alone) and one
dummy unit: 1024 units a side. A bit at 1 moves its
bottom plates from VREFP to VREFN on the P side and from VREFN to VREFP on
the N side; the dummy's plate sits where a 1 bit's would (VREFN on the P
side). The top plates (the MIM's upper plate, the less parasitic one) are
TOPP and TOPN. In the schematic each bit is one cap_cmim with the area and
the perimeter of its 2^k units (w l = 1.93^2 2^k um2, 2 (w + l) =
4 x 1.93 2^k um), which gives the exact nominal value (1.5 fF/um2 and
40 aF/um of perimeter)
and, in this kit's model (sigma = 1%/sqrt(area)), the mismatch of 2^k
independent units. Copies made with m would share one draw, and a square of
2^k units would have the wrong share of perimeter.

The bottom-plate drivers are inverters between the VREFN and VREFP rails
with full-swing gates, behind two predriver inverters a bit that feed both
sides. The MSB's are 40 um NMOS (6.2 kohm um at Vgs 0.7 V to VREFN,
slow_cold) and 70 um PMOS (7.6 kohm um at |Vgs| 0.725 V): about 155 and
110 ohm on 3.2 pF. Bits 9 to 7 scale with their capacitance and settle over
their two cycles; bits 6 to 0 are 2.5 times stronger (their NMOS 4 times),
because bit 6's clearing step and bit 5's own step both fall into bit 5's
single cycle. Their NMOS, pulling the P side's plates to VREFN with about
0.2 V of overdrive at the slow corners, slews: the drawn plates' ~3 fF a
unit to VSS made bit 5's step late by 0.4 LSB until they were widened.
Bit 5's drivers are as large as bit 6's, and both bits have predrivers
four times the others' (2.4 and 4.8 um): bit 5 steps 3.1 ns before its
latch, the charge its plates draw from the references is still ringing
out of the stated network there, and the sooner it is drawn the less is
left (a copy of refsettle's deck at slow_hot on one extraction: 0.080 LSB
as drawn before, 0.074 with bit 5's drivers as bit 6's and its predrivers
twice as large, 0.067 with them four times as large).
The PMOS drivers sit in n-wells of their own tied to VREFP, their source:
with the well at VDD their threshold rose with VDD, and at ss, -20 C,
1.32 V bit 5's step was 0.33 LSB short 2.8 ns later. Their drains rise at
most ~10 mV above VREFP, so the wells' junctions never conduct.

The reset switches to VCM are NMOS devices (10 um, ~110 ohm at slow_cold)
with a bootstrapped gate, one bootstrap for both sides, so both switches
open at the same instant and their charge injection is common mode; a
shorted half-width dummy on each top plate, driven by RST_TOP's complement,
takes back about half of it. A transmission gate at VCM = 0.55 V would be
below threshold at the slow, cold corner (88 kohm um). While RST_TOP is
low the bootstrap capacitor CB (296 fF) charges to VDD and the gate G is
held at 0; while it is high CB's bottom goes to VCM and its top to G, so
G = VCM + VDD CB / (CB + C_G), about VCM + 0.87 VDD, and no device sees more
than ~VDD. CB charges only while RST_TOP is low, which is why the logic
holds RST_TOP low for two cycles after a long EN low before the first reset.

### Drawing (layout/petac_cdac.py)

Each side is a 34 x 34 grid at 4 um: the 32 x 32 units and a ring of
dummies. The columns at each distance from the centre belong to one bit in
pairs mirrored about the array's centre line (bit 9 to eight pairs, bit 8
to four, bit 7 to two, bit 6 to one). Of the two middle columns, column 16
is bit 5's (its centroid 2 um off the centre line); column 17 holds bits 2
to 0 and the dummy in rows 1-8, next to the drivers, and bits 4 and 3 in
row pairs mirrored about row 20.5. The two sides are mirror images side by
side. The drivers and predrivers lie in one strip below both arrays; the
reset switches, their dummies and the boost with CB lie between the
arrays.

Every bottom-plate line's capacitance to a net that does not move with it
is charge that the bit's drivers draw from VREFP and put into VREFN at each
step, and the stated reference network (1 ohm, 2 nF, 1 ohm) takes about
2 ns to return it, so it is still there at the next latch. A line beside
another bit's line held at the other reference counts twice, and the lines
of bits k and k-1, which move in opposite directions when k is cleared and
k-1 set, count twice too. So the lines are short and far apart: each
unit's Metal5 bottom plate drops through a via stack (pads on Metal4 to
Metal2) to its bit's Metal1 line under the column, one line a column at its
centre and six in column 17, 0.6 um apart, with no bit beside the next
lower one. The lines gather on Metal3 tracks 1.0 um apart below the array,
in the order B0 B2 B4 B6 B8 B1 B3 B5 B7 B9 for the same reason, where the
drivers' outputs meet them. Each P-side bottom plate then carries in
wiring (fF, Magic): bit 0 10.9, bit 1 14.8, bit 2 19.5, bit 3 38.6, bit 4
53.6, bit 5 81.6, bits 6-9 2.2-2.4 a unit, its top-plate stub included.

What the top plate couples to a bit's line is what the SAR sees as that
bit's weight, so every unit is drawn alike: a Metal5 VSS line between every
two columns and a frame inside the ring, and the ring's units with both
plates on the top plate's net (shorted dummies), so that the outer units
see what the inner ones see. Every unit then couples the same 0.45 fF to
its own top plate (Magic: the TopMetal1 straps over the Metal5 plate's rim
outside the MIM), a stub in proportion to each bit's weight, and the carry
sums delta_n - sum(delta_k, k < n) stay small (cdac_wiring, at most
0.30 fF). That coupling switches with its bit, so it is part of the unit:
the MIM is 1.93 um a side and the Metal5 plate kept at 3.2 um, so that the
unit weighs what a 2.0 um unit alone does (drawn at 2.0 um, the LSB was 6%
long). The
Metal1 lines lie 3.6 um under the plates and need no shield: a Metal3 VSS
plane over them added 0.8 fF a unit to VSS and changed no carry sum by
more than 0.1 fF. Metal3 lies only under the ring. There is no TopVia2 in
the array, and the top plates' via stacks between the arrays are over 8 um
from any line: Magic couples a TopVia2 to lines under it through any
shield.

In the reset block the two top plates share the lowest track of each
channel, TOPP on the left and TOPN on the right, and RSTD and G, which step
when the reset opens, lie beside both alike and reach as far each way:
TOPP and TOPN couple 1.27 and 1.24 fF to RSTD (Magic), and the release
steps the differential top plates by -0.011 to -0.020 LSB at the four
corners (cdac_block).

The converter benches simulate the extraction merged (layout/merge_cdac.py):
each bit's units one cap_cmim of their summed area and perimeter, as the
schematic draws it, the drivers' fingers merged as the pump's are, and every
wiring capacitor kept.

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
diode VCASP, the gate of the bank's own PMOS cascodes. Every branch hangs from the pin's current alone, so the bank has no feedback
loop and no zero-current state to start from. The bank runs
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

## The model (model/)

petac_model.py writes the converter as equations: the pump's charge as a
differential plate voltage Vq(t) = (I_up s (1 - s / 2 tau) - I_dn T_on) / C
with s the interval plus U's extra width, the DAC's bit weights as the
comparator sees them at its threshold, and the SAR's search from the preset
word 512 against the comparator's offset, with the edge jitter, the pump's
current noise, kT/C and the comparator's noise added for the precision.
Every parameter comes from simulations of the blocks at the corner
(model/blocks.py, decks in model/decks/):

- dac: each bit's weight from its carry step at the threshold (reset at word
  2^k - 1, then 2^k), the preamplifier biased, as at every decision;
- pump: the up and down currents at VCM and the current noise (.noise);
- charge: four intervals, each run as the logic runs a conversion. PRE_ON
  is low while the pump charges and rises about 15 ns after the stop edge,
  as DONE's synchroniser makes it do. The plates are then read where the
  SAR decides, within an LSB of the threshold: the deck pauses at the first
  LATCH's instant, sets the word that cancels the charge read at 512,
  pauses 10 ns later to correct it from the plates, and reads them 20 ns
  after that. From these readings the fit gives C, t_u and tau;
- comp_offset, comp_noise and pfd_jitter: the comparator's offset and noise
  and the stop edge's jitter.

The charge must be taken with the preamplifier off, because the pump leaves
a charge on the plates that depends on how far they move while it charges,
and they move about 11% further without the biased input pair's gate
capacitance. And it must be read near the threshold: hundreds of LSB off
balance the input pair is wholly steered, its gate charge follows a tail
current that settles for some 100 ns after PRE_ON rises, and the plates' map
there is not the small-signal one of the decisions. doc/failures.md has the
figures. The agreement bench holds the model's codes against sixteen
transistor conversions of the whole converter at each corner.

## Bench sources

The benches feed HIT, CLK and CLKC through a two-inverter driver of kit
devices from its own rail, IBIAS from a current source of ~20 Mohm, and the
references through the network that README.md's interface table states.
