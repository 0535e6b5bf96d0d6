* charge: the top-plate voltage that the PFD and pump leave for four intervals
* Four events 80 ns apart, each as the logic runs a conversion's start: reset
* at word 32, release, preset 512 a cycle later, ARM_N high a cycle after
* that, then a hit and, t1..t4 later, one CLK edge. The runner sets t1..t4.
* HIT and CLK come through the bench's drivers; the logic's lines are ideal
* sources with 25 ps edges, as its bridges are.
.include model/decks/blocks.inc
.include benches/drivers.inc

.param e0=5n e1=85n e2=165n e3=245n th=45n
XDH vdrv 0 hit hit_pin bench_drv
XDC vdrv 0 clk clk_pin bench_drv
CWH hit_pin 0 20f
CWC clk_pin 0 20f
VHIT hit 0 pwl(0 0 {e0+th} 0 {e0+th+30p} {vdd} {e0+th+3n} {vdd} {e0+th+3.03n} 0
+ {e1+th} 0 {e1+th+30p} {vdd} {e1+th+3n} {vdd} {e1+th+3.03n} 0
+ {e2+th} 0 {e2+th+30p} {vdd} {e2+th+3n} {vdd} {e2+th+3.03n} 0
+ {e3+th} 0 {e3+th+30p} {vdd} {e3+th+3n} {vdd} {e3+th+3.03n} 0)
VCLK clk 0 pwl(0 0 {e0+th+t1} 0 {e0+th+t1+30p} {vdd} {e0+th+t1+3n} {vdd} {e0+th+t1+3.03n} 0
+ {e1+th+t2} 0 {e1+th+t2+30p} {vdd} {e1+th+t2+3n} {vdd} {e1+th+t2+3.03n} 0
+ {e2+th+t3} 0 {e2+th+t3+30p} {vdd} {e2+th+t3+3n} {vdd} {e2+th+t3+3.03n} 0
+ {e3+th+t4} 0 {e3+th+t4+30p} {vdd} {e3+th+t4+3n} {vdd} {e3+th+t4+3.03n} 0)

* reset 30 ns; preset at release + 6.25 ns; ARM_N from release + 12.5 ns to + 75 ns.
* RST_TOP is high at the operating point, as the logic holds it, so the
* plates are not left floating there (the op failed at slow_cold); it is
* low from 0.5 ns to e0 for the booster to charge.
VRST rst 0 pwl(0 {vdd} 0.5n {vdd} 0.525n 0 {e0} 0 {e0+25p} {vdd} {e0+30n} {vdd} {e0+30.025n} 0
+ {e1} 0 {e1+25p} {vdd} {e1+30n} {vdd} {e1+30.025n} 0
+ {e2} 0 {e2+25p} {vdd} {e2+30n} {vdd} {e2+30.025n} 0
+ {e3} 0 {e3+25p} {vdd} {e3+30n} {vdd} {e3+30.025n} 0)
VARM arm_n 0 pwl(0 0 {e0+42.5n} 0 {e0+42.525n} {vdd} {e0+75n} {vdd} {e0+75.025n} 0
+ {e1+42.5n} 0 {e1+42.525n} {vdd} {e1+75n} {vdd} {e1+75.025n} 0
+ {e2+42.5n} 0 {e2+42.525n} {vdd} {e2+75n} {vdd} {e2+75.025n} 0
+ {e3+42.5n} 0 {e3+42.525n} {vdd} {e3+75n} {vdd} {e3+75.025n} 0)
VHEN hit_en 0 {vdd}
* word 32 until the preset, then 512: bit 9 up and bit 5 down together
VB9 b9 0 pwl(0 0 {e0+36.25n} 0 {e0+36.275n} {vdd} {e1} {vdd} {e1+25p} 0
+ {e1+36.25n} 0 {e1+36.275n} {vdd} {e2} {vdd} {e2+25p} 0
+ {e2+36.25n} 0 {e2+36.275n} {vdd} {e3} {vdd} {e3+25p} 0
+ {e3+36.25n} 0 {e3+36.275n} {vdd})
VB5 b5 0 pwl(0 {vdd} {e0+36.25n} {vdd} {e0+36.275n} 0 {e1} 0 {e1+25p} {vdd}
+ {e1+36.25n} {vdd} {e1+36.275n} 0 {e2} 0 {e2+25p} {vdd}
+ {e2+36.25n} {vdd} {e2+36.275n} 0 {e3} 0 {e3+25p} {vdd}
+ {e3+36.25n} {vdd} {e3+36.275n} 0)
VB8 b8 0 0
VB7 b7 0 0
VB6 b6 0 0
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0

XPFD vdd 0 hit_pin clk_pin arm_n hit_en vbd u d done stop petac_pfd
CDONE done 0 5f
CSTOP stop 0 10f

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
save v(hit_pin) v(clk_pin) v(u) v(d) v(topp) v(topn)
tran 20p 325n 0 100p
let vd = v(topp) - v(topn)
wrdata charge.txt v(hit_pin) v(clk_pin) v(u) v(d) vd
.endc
.end
