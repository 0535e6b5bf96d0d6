* idle512: PCODE 63 conversions about code 512, each after a long wait armed
* Run by benches/idle512.py, which includes benches/tdc_pcode63.inc and
* sets the intervals d0-d3 (HIT before its CLK edge), nconv, the
* conversions to run (4, or fewer), and tgap.
* Stop edges tgap apart on the CLK grid (the test's 1.6 us leaves ~1.45 us
* armed before each hit, PRE_ON low for ~1.5 us); CLKC runs from the start to
* READY after the first conversion and then only from two cycles before each
* later stop edge to READY after it: while armed the logic holds B, LATCH,
* RST_TOP and PRE_ON still, so the plates and the comparator sit as in a
* long wait, and the refresh counter does not reach its 256 cycles.
*
* Printed for each conversion k:
* - code_k, and input_lsb_k: the code plus the final residue, vd at the
*   last LATCH (bit 0's test) over the LSB, plus one if bit 0 was cleared:
*   the input whatever the decisions were;
* - held_q_k: CMP just before the first LATCH, the previous conversion's
*   last decision (the comparator's SR latch holds it through the wait);
* - t_first_ps_k: the first LATCH at VDD/2 to CMP crossing VDD/2, when CMP
*   changes within 3 ns of it (first_flip_k = 1).
* lsb_mv: the LSB at the plates from the first preset (B 32 -> 512, 480 LSB).
.include benches/tdc_fixture.inc
.param tclk=6.25n e0=114.5n
.param e1={e0+tgap} e2={e0+2*tgap} e3={e0+3*tgap}
.csparam nconv={nconv}
.csparam tgap={tgap}
VCLK0 clk ck1 pulse(0 {vdd} {e0} 30p 30p 3.095n {tclk} 2)
VCLK1 ck1 ck2 pulse(0 {vdd} {e1} 30p 30p 3.095n {tclk} 2)
VCLK2 ck2 ck3 pulse(0 {vdd} {e2} 30p 30p 3.095n {tclk} 2)
VCLK3 ck3 0 pulse(0 {vdd} {e3} 30p 30p 3.095n {tclk} 2)
VHIT0 hit ht1 pulse(0 {vdd} {e0-d0} 30p 30p 5n 1 1)
VHIT1 ht1 ht2 pulse(0 {vdd} {e1-d1} 30p 30p 5n 1 1)
VHIT2 ht2 ht3 pulse(0 {vdd} {e2-d2} 30p 30p 5n 1 1)
VHIT3 ht3 0 pulse(0 {vdd} {e3-d3} 30p 30p 5n 1 1)
* CLKC 3.7 ns after the CLK grid; 28 cycles cover DONE to READY at every
* corner, and end before the next window at tgap = 187.5 ns
VCLKC0 clkc kc1 pulse(0 {vdd} 5.7n 30p 30p 3.095n {tclk} 44)
VCLKC1 kc1 kc2 pulse(0 {vdd} {e1-8.8n} 30p 30p 3.095n {tclk} 28)
VCLKC2 kc2 kc3 pulse(0 {vdd} {e2-8.8n} 30p 30p 3.095n {tclk} 28)
VCLKC3 kc3 0 pulse(0 {vdd} {e3-8.8n} 30p 30p 3.095n {tclk} 28)
VEN en 0 pwl(0 0 5n 0 5.03n {vdd})

* DAC word as a number (behavioural read-out of the B lines, not part of the chip)
BWORD word 0 V = 512*u(v(xtdc.b9)-{vdd/2}) + 256*u(v(xtdc.b8)-{vdd/2}) + 128*u(v(xtdc.b7)-{vdd/2})
+ + 64*u(v(xtdc.b6)-{vdd/2}) + 32*u(v(xtdc.b5)-{vdd/2}) + 16*u(v(xtdc.b4)-{vdd/2}) + 8*u(v(xtdc.b3)-{vdd/2})
+ + 4*u(v(xtdc.b2)-{vdd/2}) + 2*u(v(xtdc.b1)-{vdd/2}) + u(v(xtdc.b0)-{vdd/2})

.control
set num_threads=1
option method=trap
* codes, and residues for where the inputs lie: reltol 5e-4 and xtrtol 3,
* as the other converter benches that judge codes
option reltol=5e-4
set xtrtol=3
save v(vdd) v(valid) v(code) vd v(word) v(xtdc.latch) v(xtdc.cmp)
let tend = 114.5e-9 + (nconv - 1)*tgap + 165e-9
tran 50p $&tend 0 500p
let vh = v(vdd)[0]/2

* LSB from the first preset
let tpre = -1
meas tran tpre when v(word)=272 rise=1 > /dev/null
if tpre lt 0
  echo "ERROR: no preset"
  quit 1
end
let ta = tpre - 1n
let tb = tpre + 6n
let vrel = -9
meas tran vrel find vd at=$&ta > /dev/null
let vpre = -9
meas tran vpre find vd at=$&tb > /dev/null
let lsb = (vrel - vpre)/480
if vrel lt -1 or vpre lt -1 or lsb le 0
  echo "ERROR: preset step not read"
  quit 1
end
let lsbm = lsb*1e3
echo "lsb_mv = $&lsbm"

let i = 0
while i lt nconv
  let k = i + 1
  let tv = -1
  meas tran tv when v(valid)=$&vh rise=$&k > /dev/null
  if tv lt 0
    echo "ERROR: no VALID for conversion $&i"
    quit 1
  end
  let tc = tv + 1n
  let cr = -1
  meas tran cr find v(code) at=$&tc > /dev/null
  if cr lt -0.5
    echo "ERROR: no code for conversion $&i"
    quit 1
  end
  let ci = floor(cr + 0.5)
  * first and last LATCH of this conversion (ten each, none at a reset)
  let n1 = 10*i + 1
  let n10 = 10*i + 10
  let tl1 = -1
  meas tran tl1 when v(xtdc.latch)=$&vh rise=$&n1 > /dev/null
  let tl10 = -1
  meas tran tl10 when v(xtdc.latch)=$&vh rise=$&n10 > /dev/null
  if tl1 lt 0 or tl10 lt 0 or tl10 gt tv
    echo "ERROR: conversion $&i has not ten LATCH rises before its VALID"
    quit 1
  end
  let vl = -9
  meas tran vl find vd at=$&tl10 > /dev/null
  let th = tl1 - 0.1n
  let qh = -9
  meas tran qh find v(xtdc.cmp) at=$&th > /dev/null
  if vl lt -1 or qh lt -1
    echo "ERROR: residue or held CMP not read for conversion $&i"
    quit 1
  end
  let bit0 = ci - 2*floor(ci/2)
  let xin = ci + vl/lsb + 1 - bit0
  let hq = qh gt vh
  echo "code_$&i = $&ci"
  echo "input_lsb_$&i = $&xin"
  echo "held_q_$&i = $&hq"
  * the first decision's time, if CMP flips
  let te = tl1 + 3n
  let qe = -9
  meas tran qe find v(xtdc.cmp) at=$&te > /dev/null
  if qe lt -1
    echo "ERROR: CMP not read after the first LATCH of conversion $&i"
    quit 1
  end
  let fl = (qe gt vh) ne hq
  echo "first_flip_$&i = $&fl"
  if fl eq 1
    let tf = -1
    meas tran tf when v(xtdc.cmp)=$&vh cross=1 from=$&tl1 > /dev/null
    if tf lt 0
      echo "ERROR: CMP crossing not found in conversion $&i"
      quit 1
    end
    let tfp = (tf - tl1)*1e12
    echo "t_first_ps_$&i = $&tfp"
  end
  let i = i + 1
end
.endc
.end
