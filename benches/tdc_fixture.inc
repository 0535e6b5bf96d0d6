* tdc_fixture.inc: the converter between its bench sources and drivers
* Each bench defines the generators clk, clkc, en, hit and the PCODE bits
* p5..p0 (or includes tdc_pcode22.inc), and includes this file. HIT and CLK
* reach the pins through drivers; the references and IBIAS come through
* the source network that README.md's interface table states.
.include cells/petac_tdc.spice
.param vcm=0.55 vrp=0.725 vrn=0.375 rref=1 cdec=2n rcm=10 ccm=500p

* supplies: the analog blocks, the logic, the bench's drivers
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VDRV vdrv 0 {vdd}

* references: buffer output resistance, decoupling at the pins
VVCM vcm_src 0 {vcm}
VRP vrefp_src 0 {vrp}
VRN vrefn_src 0 {vrn}
RSCM vcm_src vcm_dec {rcm}
RSRP vrefp_src vrefp_dec {rref}
RSRN vrefn_src vrefn_dec {rref}
CDCM vcm_dec 0 {ccm}
CDRP vrefp_dec 0 {cdec}
CDRN vrefn_dec 0 {cdec}
RWCM vcm_dec vcm 1
RWRP vrefp_dec vrefp 1
RWRN vrefn_dec vrefn 1

* IBIAS: a cascoded source of ~20 Mohm from VDD, with its line
IB vdd ibias 10u
RIB vdd ibias 20Meg
CIB ibias 0 0.5p

* HIT and CLK through on-chip-like drivers, with their lines. CLKC reaches
* only the logic's input bridge, so its source's 30 ps ramp is the pin: a
* driver there added no load or edge that any device sees, only ~90 ps of
* delay, and its own switching took a quarter of convtime's Newton
* iterations (tt: 15017 with it, 11430 without, the same code).
.include benches/drivers.inc
XDHIT vdrv 0 hit hit_pin bench_drv
XDCLK vdrv 0 clk clk_pin bench_drv
VCLKCP clkc clkc_pin 0
CWHIT hit_pin 0 20f   ; ~200 um of line
CWCLK clk_pin 0 20f

XTDC vdd vddd 0 vcm vrefp vrefn ibias hit_pin clk_pin clkc_pin en p5 p4 p3 p2 p1 p0
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid ready stop petac_tdc

* read-out of CODE as a number, for meas (a behavioural bench probe)
BCODE code 0 V = 512*u(v(c9)-{vdd/2}) + 256*u(v(c8)-{vdd/2}) + 128*u(v(c7)-{vdd/2})
+ + 64*u(v(c6)-{vdd/2}) + 32*u(v(c5)-{vdd/2}) + 16*u(v(c4)-{vdd/2}) + 8*u(v(c3)-{vdd/2})
+ + 4*u(v(c2)-{vdd/2}) + 2*u(v(c1)-{vdd/2}) + u(v(c0)-{vdd/2})

* top-plate differential, for the analog figures
BVD vd 0 V = v(xtdc.topp) - v(xtdc.topn)
