* charge: the top-plate charge that the PFD and pump leave for four intervals
* Four events 130 ns apart, each as the logic runs a conversion: reset at
* word 32, release, preset 512 a cycle later, ARM_N high a cycle after that,
* then a hit and, t1..t4 later, one CLK edge. PRE_ON follows the converter:
* low through the reset, the armed wait and the charge, high from pon after
* the CLK edge (DONE, then two synchroniser stages: 13-18 ns in the
* converter, agreement's conversions at tt) to the event's end. The plates
* are read near the comparator's threshold, where the SAR decides: at
* tread - 30 ns, as at the first LATCH, the run pauses and sets the word
* that cancels the charge read at 512, at tread - 20 ns it pauses again and
* corrects the word from the plates, and at tread they are read, settled,
* within an LSB of the threshold. The runner sets t1..t4, lsbv (the DAC's
* LSB on the plates), pon and tread.
* HIT and CLK come through the bench's drivers; the logic's lines are ideal
* sources with 25 ps edges, as its bridges are. Trapezoidal steps of at most
* 500 ps, as in the converter's benches: with gear and 100 ps the plates read
* 0.12 to 0.18 LSB lower (tt), further from the transistor conversions. A bit line is its schedule
* (word 32, then 512) plus a correction source that the pauses alter.
.include model/decks/blocks.inc
.include benches/drivers.inc

.param pp=130n th=45n
.param e0=5n e1={e0+pp} e2={e0+2*pp} e3={e0+3*pp} tend={e0+4*pp}
.csparam e0c={e0} ppc={pp} thc={th} tendc={tend} t1c={t1} t2c={t2} t3c={t3} t4c={t4}
.csparam lsbc={lsbv} ponc={pon} treadc={tread} vddc={vdd}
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

* reset 30 ns; preset at release + 6.25 ns; ARM_N from release + 12.5 ns to
* the event's end, 5 ns before the next reset.
* RST_TOP is high at the operating point, as the logic holds it, so the
* plates are not left floating there (the op failed at slow_cold); it is
* low from 0.5 ns to e0 for the booster to charge.
VRST rst 0 pwl(0 {vdd} 0.5n {vdd} 0.525n 0 {e0} 0 {e0+25p} {vdd} {e0+30n} {vdd} {e0+30.025n} 0
+ {e1} 0 {e1+25p} {vdd} {e1+30n} {vdd} {e1+30.025n} 0
+ {e2} 0 {e2+25p} {vdd} {e2+30n} {vdd} {e2+30.025n} 0
+ {e3} 0 {e3+25p} {vdd} {e3+30n} {vdd} {e3+30.025n} 0)
VARM arm_n 0 pwl(0 0 {e0+42.5n} 0 {e0+42.525n} {vdd} {e1-5n} {vdd} {e1-4.975n} 0
+ {e1+42.5n} 0 {e1+42.525n} {vdd} {e2-5n} {vdd} {e2-4.975n} 0
+ {e2+42.5n} 0 {e2+42.525n} {vdd} {e3-5n} {vdd} {e3-4.975n} 0
+ {e3+42.5n} 0 {e3+42.525n} {vdd} {tend-5n} {vdd} {tend-4.975n} 0)
VPRE pre_on 0 pwl(0 0 {e0+th+t1+pon} 0 {e0+th+t1+pon+25p} {vdd} {e1-5n} {vdd} {e1-4.975n} 0
+ {e1+th+t2+pon} 0 {e1+th+t2+pon+25p} {vdd} {e2-5n} {vdd} {e2-4.975n} 0
+ {e2+th+t3+pon} 0 {e2+th+t3+pon+25p} {vdd} {e3-5n} {vdd} {e3-4.975n} 0
+ {e3+th+t4+pon} 0 {e3+th+t4+pon+25p} {vdd} {tend-5n} {vdd} {tend-4.975n} 0)
VHEN hit_en 0 {vdd}
* the schedule: word 32 until the preset, then 512: bit 9 up and bit 5 down together
VB9 b9 b9c pwl(0 0 {e0+36.25n} 0 {e0+36.275n} {vdd} {e1} {vdd} {e1+25p} 0
+ {e1+36.25n} 0 {e1+36.275n} {vdd} {e2} {vdd} {e2+25p} 0
+ {e2+36.25n} 0 {e2+36.275n} {vdd} {e3} {vdd} {e3+25p} 0
+ {e3+36.25n} 0 {e3+36.275n} {vdd})
VB5 b5 b5c pwl(0 {vdd} {e0+36.25n} {vdd} {e0+36.275n} 0 {e1} 0 {e1+25p} {vdd}
+ {e1+36.25n} {vdd} {e1+36.275n} 0 {e2} 0 {e2+25p} {vdd}
+ {e2+36.25n} {vdd} {e2+36.275n} 0 {e3} 0 {e3+25p} {vdd}
+ {e3+36.25n} {vdd} {e3+36.275n} 0)
VB8 b8 b8c 0
VB7 b7 b7c 0
VB6 b6 b6c 0
VB4 b4 b4c 0
VB3 b3 b3c 0
VB2 b2 b2c 0
VB1 b1 b1c 0
VB0 b0 b0c 0
* the corrections, 0 until a pause alters them
VBD9 b9c 0 pwl(0 0 {tend} 0)
VBD8 b8c 0 pwl(0 0 {tend} 0)
VBD7 b7c 0 pwl(0 0 {tend} 0)
VBD6 b6c 0 pwl(0 0 {tend} 0)
VBD5 b5c 0 pwl(0 0 {tend} 0)
VBD4 b4c 0 pwl(0 0 {tend} 0)
VBD3 b3c 0 pwl(0 0 {tend} 0)
VBD2 b2c 0 pwl(0 0 {tend} 0)
VBD1 b1c 0 pwl(0 0 {tend} 0)
VBD0 b0c 0 pwl(0 0 {tend} 0)

XPFD vdd 0 hit_pin clk_pin arm_n hit_en vbd u d done stop petac_pfd
CDONE done 0 5f
CSTOP stop 0 10f

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
save v(hit_pin) v(clk_pin) v(u) v(d) v(topp) v(topn) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
let tint = vector(4)
let tint[0] = t1c
let tint[1] = t2c
let tint[2] = t3c
let tint[3] = t4c
let p1 = e0c + thc + tint[0] + treadc - 30n
stop when time > $&p1
tran 50p $&tendc 0 500p

let bits = vector(10)
let delta1 = vector(10)
let delta2 = vector(10)
let j = 0
while j lt 4
  let st = e0c + j*ppc + thc + tint[j]
  let p1 = st + treadc - 30n
  let p2 = p1 + 10n
  let ta = p1 + 0.5n
  let tb = ta + 25p
  let tc = p2 + 0.5n
  let td = tc + 25p
  let te = e0c + (j + 1)*ppc - 5n
  let tf = te + 25p
  * 1: the word that cancels the charge read at 512
  let vdn = v(topp) - v(topn)
  let v1 = 1e3
  meas tran v1 find vdn at=$&p1 > /dev/null
  if abs(v1) gt 1
    echo "ERROR: no plate reading at the first pause of event $&j"
  end
  let w = floor(512 + v1/lsbc + 0.5)
  let w = w*(w ge 0)*(w le 1023) + 1023*(w gt 1023)
  let w1 = w
  let r = w
  let k = 0
  while k lt 10
    let bits[k] = r - 2*floor(r/2)
    let r = floor(r/2)
    let k = k + 1
  end
  let delta1 = vddc*bits
  let delta1[9] = delta1[9] - vddc
  let delta2 = delta1
  * 2: the word corrected from the plates near the threshold
  let i = 0
  while i lt 2
    let x0 = delta1[0]
    let x1 = delta1[1]
    let x2 = delta1[2]
    let x3 = delta1[3]
    let x4 = delta1[4]
    let x5 = delta1[5]
    let x6 = delta1[6]
    let x7 = delta1[7]
    let x8 = delta1[8]
    let x9 = delta1[9]
    let y0 = delta2[0]
    let y1 = delta2[1]
    let y2 = delta2[2]
    let y3 = delta2[3]
    let y4 = delta2[4]
    let y5 = delta2[5]
    let y6 = delta2[6]
    let y7 = delta2[7]
    let y8 = delta2[8]
    let y9 = delta2[9]
    alter @vbd0[pwl] = [ 0 0 $&ta 0 $&tb $&x0 $&tc $&x0 $&td $&y0 $&te $&y0 $&tf 0 $&tendc 0 ]
    alter @vbd1[pwl] = [ 0 0 $&ta 0 $&tb $&x1 $&tc $&x1 $&td $&y1 $&te $&y1 $&tf 0 $&tendc 0 ]
    alter @vbd2[pwl] = [ 0 0 $&ta 0 $&tb $&x2 $&tc $&x2 $&td $&y2 $&te $&y2 $&tf 0 $&tendc 0 ]
    alter @vbd3[pwl] = [ 0 0 $&ta 0 $&tb $&x3 $&tc $&x3 $&td $&y3 $&te $&y3 $&tf 0 $&tendc 0 ]
    alter @vbd4[pwl] = [ 0 0 $&ta 0 $&tb $&x4 $&tc $&x4 $&td $&y4 $&te $&y4 $&tf 0 $&tendc 0 ]
    alter @vbd5[pwl] = [ 0 0 $&ta 0 $&tb $&x5 $&tc $&x5 $&td $&y5 $&te $&y5 $&tf 0 $&tendc 0 ]
    alter @vbd6[pwl] = [ 0 0 $&ta 0 $&tb $&x6 $&tc $&x6 $&td $&y6 $&te $&y6 $&tf 0 $&tendc 0 ]
    alter @vbd7[pwl] = [ 0 0 $&ta 0 $&tb $&x7 $&tc $&x7 $&td $&y7 $&te $&y7 $&tf 0 $&tendc 0 ]
    alter @vbd8[pwl] = [ 0 0 $&ta 0 $&tb $&x8 $&tc $&x8 $&td $&y8 $&te $&y8 $&tf 0 $&tendc 0 ]
    alter @vbd9[pwl] = [ 0 0 $&ta 0 $&tb $&x9 $&tc $&x9 $&td $&y9 $&te $&y9 $&tf 0 $&tendc 0 ]
    delete all
    if i eq 0
      stop when time > $&p2
      resume
      let vdn = v(topp) - v(topn)
      let v2 = 1e3
      meas tran v2 find vdn at=$&p2 > /dev/null
      if abs(v2) gt 1
        echo "ERROR: no plate reading at the second pause of event $&j"
      end
      let w = floor(w1 + v2/lsbc + 0.5)
      let w = w*(w ge 0)*(w le 1023) + 1023*(w gt 1023)
      let r = w
      let k = 0
      while k lt 10
        let bits[k] = r - 2*floor(r/2)
        let r = floor(r/2)
        let k = k + 1
      end
      let delta2 = vddc*bits
      let delta2[9] = delta2[9] - vddc
    end
    let i = i + 1
  end
  echo "event $&j: word $&w1 at the first pause, $&w at the second"
  let j = j + 1
  if j lt 4
    let p1 = e0c + j*ppc + thc + tint[j] + treadc - 30n
    stop when time > $&p1
  end
  resume
end

let vd = v(topp) - v(topn)
wrdata charge.txt v(hit_pin) v(clk_pin) v(u) v(d) vd v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
