* coldstart: first reset after a long EN low, boosters discharged, top plates off VCM
* The reset switches' bootstrap capacitor starts empty and the top plates
* 0.3 V either side of VCM, as after EN has been low for a long time. The
* figures are the top-plate differential at the end of the first reset, in
* LSB at the comparator (from the preset step, 480 LSB), and the first
* conversion's code (hit 1.0 ns before the edge at 114.5 ns, as in convtime).
.include benches/tdc_fixture.inc
.include benches/tdc_pcode22.inc
.param tclk=6.25n tedge=114.5n
VCLK clk 0 pulse(0 {vdd} {tedge-2*tclk} 30p 30p 3.095n {tclk} 4)
VCLKC clkc 0 pulse(0 {vdd} 5.7n 30p 30p 3.095n {tclk})
VEN en 0 pwl(0 0 5n 0 5.03n {vdd})
VHIT hit 0 pulse(0 {vdd} {tedge-1n} 30p 30p 5n 1 1)
.ic v(xtdc.xcdac.xbst_ctop)=0 v(xtdc.xcdac.xbst_cbot)=0 v(xtdc.topp)=0.85 v(xtdc.topn)=0.25
.control
set num_threads=1
option method=trap
* The logic's XSPICE devices cut trtol to 1 for the whole circuit; 3 moved
* drift and refsettle by under 0.001 LSB, carries' latch residue by 0.0001
* LSB and its final residues by up to 0.054 LSB (each at its row's corner),
* at about 27% less CPU
set xtrtol=3
save v(vdd) v(vd) v(xtdc.rst_top) v(xtdc.b9) v(valid) v(ready) v(code)
tran 50p 222.5n 0 500p
let vh = v(vdd)[0]/2
meas tran vd0 find v(vd) at=1n
meas tran trel when v(xtdc.rst_top)=$&vh fall=2
meas tran tpre when v(xtdc.b9)=$&vh rise=1
meas tran tv when v(valid)=$&vh rise=1
let tr = trel - 0.1n
let t0 = tpre - 0.5n
let t1 = tpre + 5n
meas tran vres find v(vd) at=$&tr
meas tran vpre0 find v(vd) at=$&t0
meas tran vpre1 find v(vd) at=$&t1
let lsb = abs(vpre1 - vpre0)/480
let resid = abs(vres)/lsb
let start_mv = vd0*1e3
let tc = tv + 1n
meas tran cd find v(code) at=$&tc
echo "start_diff_mv = $&start_mv"
echo "residue_lsb = $&resid"
echo "code = $&cd"
.endc
.end
