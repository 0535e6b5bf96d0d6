* drift: top plates floating while armed, a hit after ~1.55 us against one after ~110 ns
* Hit A comes ~110 ns after the first READY, hit B 1.55 us after the second
* (the refresh comes after 1.6 us); both 1.0 ns before their CLK edge. The
* figure is the top-plate differential just before each conversion's last
* LATCH, where the input lies within an LSB of the DAC word and the
* decision turns on it, B's against A's, less the difference of their words
* there, in LSB from the preset step (B 32 -> 512: 480 LSB, whole top-plate
* capacitance, the preamplifier off; with it on the LSB is ~10% smaller,
* which touches only a word difference, none when the codes agree).
* While armed the preamplifier is off and the undriven drain of its off
* input device rises slowly, pulling its plate through the gate-drain
* capacitance (~2 LSB in 1.55 us at fast_hot). PRE_ON returns that drain,
* and the plate, but far from the threshold (the first LATCH, -387 LSB) it
* is still returning: 0.79 LSB there at fast_hot, 0.15-0.16 from the
* second LATCH on. So neither the plates while armed (armed_shift_lsb) nor
* at the first LATCH (first_latch_lsb), both printed, are what a decision
* near the threshold sees. CLKC stops during most of the wait: while armed the logic
* holds B, LATCH and RST_TOP still, so only leakage moves the plates, and
* with CLKC running a 6 us wait cost over 12 CPU-minutes.
.include benches/tdc_fixture.inc
.include benches/tdc_pcode22.inc
.param tclk=6.25n ea=189.5n eb=1889.5n
VCLKA clk ckb pulse(0 {vdd} {ea-2*tclk} 30p 30p 3.095n {tclk} 4)
VCLKB ckb 0 pulse(0 {vdd} {eb-2*tclk} 30p 30p 3.095n {tclk} 4)
VHITA hit htb pulse(0 {vdd} {ea-1n} 30p 30p 5n 1 1)
VHITB htb 0 pulse(0 {vdd} {eb-1n} 30p 30p 5n 1 1)
VCLKC1 clkc ckc2 pulse(0 {vdd} 5.7n 30p 30p 3.095n {tclk} 58)
VCLKC2 ckc2 0 pulse(0 {vdd} {5.7n+285*tclk} 30p 30p 3.095n {tclk})
VEN en 0 pwl(0 0 5n 0 5.03n {vdd})
BWORD word 0 V = 512*u(v(xtdc.b9)-{vdd/2}) + 256*u(v(xtdc.b8)-{vdd/2}) + 128*u(v(xtdc.b7)-{vdd/2})
+ + 64*u(v(xtdc.b6)-{vdd/2}) + 32*u(v(xtdc.b5)-{vdd/2}) + 16*u(v(xtdc.b4)-{vdd/2}) + 8*u(v(xtdc.b3)-{vdd/2})
+ + 4*u(v(xtdc.b2)-{vdd/2}) + 2*u(v(xtdc.b1)-{vdd/2}) + u(v(xtdc.b0)-{vdd/2})
.control
set num_threads=1
option method=trap
* The logic's XSPICE devices cut trtol to 1 for the whole circuit; 3 moved
* drift and refsettle by under 0.001 LSB, carries' latch residue by 0.0001
* LSB and its final residues by up to 0.054 LSB (each at its row's corner),
* at about 27% less CPU
set xtrtol=3
save v(vdd) v(vd) v(xtdc.topp) v(xtdc.topn) v(xtdc.rst_top) v(xtdc.b9) v(word) v(xtdc.latch) v(valid) v(ready) v(code)
tran 50p 1999.5n 0 500p
let vh = v(vdd)[0]/2
meas tran trd1 when v(ready)=$&vh rise=1
meas tran trd2 when v(ready)=$&vh rise=2
meas tran tva when v(valid)=$&vh rise=1
meas tran tvb when v(valid)=$&vh rise=2
meas tran tpre when v(xtdc.b9)=$&vh rise=1 from=$&tva
let t0 = tpre - 0.5n
let t1 = tpre + 5n
meas tran vpre0 find v(vd) at=$&t0
meas tran vpre1 find v(vd) at=$&t1
let step = (vpre1 - vpre0)/480
let lsb = abs(step)
let ts = trd2 + 100n
let te = 1888.3n
meas tran vd_start find v(vd) at=$&ts
meas tran vd_end find v(vd) at=$&te
meas tran cm_start find v(xtdc.topp) at=$&ts
meas tran cm_end find v(xtdc.topp) at=$&te
let ta = tva + 1n
let tb = tvb + 1n
meas tran ca find v(code) at=$&ta
meas tran cb find v(code) at=$&tb
* first and last LATCH of A and of B (ten a conversion, none at a reset)
meas tran tla when v(xtdc.latch)=$&vh rise=1
meas tran tlb when v(xtdc.latch)=$&vh rise=11
let tla0 = tla - 0.1n
let tlb0 = tlb - 0.1n
meas tran vf_a find v(vd) at=$&tla0
meas tran vf_b find v(vd) at=$&tlb0
meas tran tza when v(xtdc.latch)=$&vh rise=10
meas tran tzb when v(xtdc.latch)=$&vh rise=20
let tza0 = tza - 0.1n
let tzb0 = tzb - 0.1n
meas tran vd_a find v(vd) at=$&tza0
meas tran vd_b find v(vd) at=$&tzb0
meas tran wa find v(word) at=$&tza0
meas tran wb find v(word) at=$&tzb0
let dword = wb - wa
let drift = abs((vd_b - vd_a) - step*dword)/lsb
let first = abs(vf_b - vf_a)/lsb
let shift = abs(vd_end - vd_start)/lsb
let armed = (1888.5n - trd2)*1e6
let lsb_mv = lsb*1e3
let topp_drift_mv = (cm_end - cm_start)*1e3
let dcode = cb - ca
echo "lsb_mv = $&lsb_mv"
echo "armed_us = $&armed"
echo "topp_drift_mv = $&topp_drift_mv"
echo "code_short_wait = $&ca"
echo "code_long_wait = $&cb"
echo "code_shift = $&dcode"
echo "armed_shift_lsb = $&shift"
echo "first_latch_lsb = $&first"
echo "last_latch_word_difference = $&dword"
echo "drift_lsb = $&drift"
.endc
.end
