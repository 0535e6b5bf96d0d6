* carries: conversions just below and above the major carries 128, 256, 512 and 768
* Ten conversions at PCODE 22, the row's corner slow_hot. Two calibration
* conversions at fixed intervals (1.5 and 18.5 ns) give each its input, the
* code plus the final residue; a line through the two places the first
* conversion of each pair half an LSB below its carry. The transfer bows
* (the pump droops as the plates move), so the line misses the middle
* carries by up to ~1 LSB; each pair's second conversion is therefore placed
* half an LSB on the other side of the carry from the first's own input.
* The run pauses after each code (stop and resume, one analysis, so the
* logic in d_cosim runs on) and alters the next hit's delay. Each pair's
* inputs must straddle its carry, both within 2 LSB of it: else an ERROR
* line and no figure. CLK is held off until each stop edge, so that the long intervals
* of the upper carries stay in one bin.
*
* Figures, the top-plate differential vd in comparator LSB, over the eight
* pair conversions:
* - lsb_mv: the LSB at the comparator, from the first preset (B 32 -> 512,
*   480 LSB) with the comparator and the pump on the plates;
* - worst_residue_lsb: at each LATCH rising edge, vd against its settled
*   value, taken 3.0 ns later at the end of the same word (the next bit
*   update comes with LATCH's fall), the largest over the decisions within
*   16 LSB of the threshold, the ones that a settling error can turn;
*   worst_residue_any_lsb over all 80. Far from the threshold this is no
*   measure of settling: while LATCH is high the plates move by ~0.12% of
*   vd (the comparator's input charge as the latch fires; 0.46 LSB at the
*   first decision, whose word has stood since the preset; carries, slow_hot);
* - final_residue_*: vd after the last decision (bit 0's test, plus an LSB if
*   bit 0 was cleared), the input less the code: in [0, 1) when every
*   decision was right, beyond it by a wrong decision's error;
* - min_pair_step, max_pair_step: code steps within the pairs, for reading
*   only (a pair about an LSB apart may step by 0 or 2 if one input lies
*   within the comparator's offset of a code edge).
.include benches/tdc_fixture.inc
.include benches/tdc_pcode22.inc
.param tclk=6.25n
* stop edges on CLKC's grid (114.5 ns + n 6.25 ns), each at least 152 ns
* plus the next conversion's longest interval after the previous one, so
* that the next hit comes after READY (144.5 ns after the stop edge)
.param e0=114.5n e1=289.5n e2=452n e3=614.5n e4=783.25n e5=952n e6=1127n e7=1302n e8=1483.25n e9=1664.5n
.csparam e0={e0} e1={e1} e2={e2} e3={e3} e4={e4} e5={e5} e6={e6} e7={e7} e8={e8} e9={e9}
* calibration intervals, and the longest interval each pair's slot allows
.param da=1.5n db=18.5n
.csparam da={da} db={db}
.csparam dmax128=4n dmax256=8n dmax512=15n dmax768=23n
VCLK0 clk ck1 pulse(0 {vdd} {e0} 30p 30p 3.095n {tclk} 2)
VCLK1 ck1 ck2 pulse(0 {vdd} {e1} 30p 30p 3.095n {tclk} 2)
VCLK2 ck2 ck3 pulse(0 {vdd} {e2} 30p 30p 3.095n {tclk} 2)
VCLK3 ck3 ck4 pulse(0 {vdd} {e3} 30p 30p 3.095n {tclk} 2)
VCLK4 ck4 ck5 pulse(0 {vdd} {e4} 30p 30p 3.095n {tclk} 2)
VCLK5 ck5 ck6 pulse(0 {vdd} {e5} 30p 30p 3.095n {tclk} 2)
VCLK6 ck6 ck7 pulse(0 {vdd} {e6} 30p 30p 3.095n {tclk} 2)
VCLK7 ck7 ck8 pulse(0 {vdd} {e7} 30p 30p 3.095n {tclk} 2)
VCLK8 ck8 ck9 pulse(0 {vdd} {e8} 30p 30p 3.095n {tclk} 2)
VCLK9 ck9 0 pulse(0 {vdd} {e9} 30p 30p 3.095n {tclk} 2)
* the calibration hits; each pair hit is a placeholder 120 ns after the
* previous stop edge, in that conversion's reset, until the control section
* alters it. The placeholder comes after the pause and before any real hit:
* ngspice takes a pulse's next breakpoint from its new delay only when it
* reaches the old one, so an altered edge earlier than the old breakpoint
* would be stepped over (a scratch run: 107 ps late)
VHIT0 hit ht1 pulse(0 {vdd} {e0-da} 30p 30p 5n 1 1)
VHIT1 ht1 ht2 pulse(0 {vdd} {e1-db} 30p 30p 5n 1 1)
VHIT2 ht2 ht3 pulse(0 {vdd} {e1+120n} 30p 30p 5n 1 1)
VHIT3 ht3 ht4 pulse(0 {vdd} {e2+120n} 30p 30p 5n 1 1)
VHIT4 ht4 ht5 pulse(0 {vdd} {e3+120n} 30p 30p 5n 1 1)
VHIT5 ht5 ht6 pulse(0 {vdd} {e4+120n} 30p 30p 5n 1 1)
VHIT6 ht6 ht7 pulse(0 {vdd} {e5+120n} 30p 30p 5n 1 1)
VHIT7 ht7 ht8 pulse(0 {vdd} {e6+120n} 30p 30p 5n 1 1)
VHIT8 ht8 ht9 pulse(0 {vdd} {e7+120n} 30p 30p 5n 1 1)
VHIT9 ht9 0 pulse(0 {vdd} {e8+120n} 30p 30p 5n 1 1)
VCLKC clkc 0 pulse(0 {vdd} 5.7n 30p 30p 3.095n {tclk})
VEN en 0 pwl(0 0 5n 0 5.03n {vdd})

* DAC word as a number (behavioural read-out of the B lines, not part of the chip)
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
save v(vdd) v(valid) v(code) vd v(word) v(xtdc.latch)
* each code is read 1 ns after VALID, which comes under 107 ns after the
* stop edge; the run pauses 112 ns after each stop edge
let tpause = e0 + 112n
stop when time > $&tpause
tran 50p 1776.5n 0 500p

let vh = v(vdd)[0]/2
let vdv = v(vdd)[0]
set nerr = 0
* comparator LSB from the first preset
let tpre = -1
meas tran tpre when v(word)=272 rise=1 > /dev/null
if tpre lt 0
  echo "ERROR: no preset"
  set nerr = 1
  let tpre = 1e-9
end
let ta = tpre - 1n
let tb = tpre + 6n
let vrel = 0
meas tran vrel find vd at=$&ta > /dev/null
let vpre = 0
meas tran vpre find vd at=$&tb > /dev/null
let lsb = (vrel - vpre)/480
if lsb le 0
  echo "ERROR: preset step has the wrong sign"
  set nerr = 1
  let lsb = 1
end
let lsbm = lsb*1e3
echo "lsb_mv = $&lsbm"

let stops = vector(10)
let stops[0] = e0
let stops[1] = e1
let stops[2] = e2
let stops[3] = e3
let stops[4] = e4
let stops[5] = e5
let stops[6] = e6
let stops[7] = e7
let stops[8] = e8
let stops[9] = e9
let carry = vector(4)
let carry[0] = 128
let carry[1] = 256
let carry[2] = 512
let carry[3] = 768
let dmax = vector(4)
let dmax[0] = dmax128
let dmax[1] = dmax256
let dmax[2] = dmax512
let dmax[3] = dmax768
let dint = vector(10)
let dint[0] = da
let dint[1] = db
let codes = vector(10)
let finals = vector(10)
let inputs = vector(10)
let wnear = vector(10)
let wany = vector(10)
let slope = 0
let xa = 0

let i = 0
while i lt 10
  * the run has paused after conversion i's code (or ended after the last)
  let k = i + 1
  let tv = -1
  meas tran tv when v(valid)=$&vh rise=$&k > /dev/null
  if tv lt 0
    echo "ERROR: no VALID for conversion $&k"
    set nerr = 1
    let tv = 1e-9
  end
  let tc = tv + 1n
  let cr = -1
  meas tran cr find v(code) at=$&tc > /dev/null
  let ci = floor(cr + 0.5)
  let codes[i] = ci
  let j = 0
  let wc = 0
  let wn = 0
  while j lt 10
    let n = 10*i + j + 1
    let tl = -1
    meas tran tl when v(xtdc.latch)=$&vh rise=$&n > /dev/null
    if tl lt 0
      echo "ERROR: LATCH rise $&n missing"
      set nerr = 1
      let tl = 1e-9
    end
    if tl gt tv
      echo "ERROR: LATCH rise $&n after VALID $&k: not ten decisions"
      set nerr = 1
    end
    let ts = tl + 3.0n
    let va = 0
    let vs = 0
    meas tran va find vd at=$&tl > /dev/null
    meas tran vs find vd at=$&ts > /dev/null
    let r = (va - vs)/lsb
    if abs(r) gt abs(wc)
      let wc = r
    end
    if abs(va/lsb) lt 16 and abs(r) gt abs(wn)
      let wn = r
    end
    if j eq 9
      let bit0 = ci - 2*floor(ci/2)
      let finals[i] = va/lsb + 1 - bit0
    end
    let j = j + 1
  end
  let wnear[i] = wn
  let wany[i] = wc
  let inputs[i] = ci + finals[i]
  let xi = inputs[i]
  let dps = dint[i]*1e12
  echo "conversion $&k: interval $&dps ps, code $&ci, input $&xi LSB, residue $&wn LSB near the threshold, $&wc LSB at any decision"

  * after the second calibration: the line, and the first of each pair
  if i eq 1
    let xa = inputs[0]
    let slope = (inputs[1] - inputs[0])/(db - da)
    if slope le 0
      echo "ERROR: the calibration codes do not rise with the interval"
      set nerr = 1
      let slope = 1/27p
    end
    let pslsb = 1e12/slope
    echo "line: $&pslsb ps per LSB through the calibration inputs"
    let m = 0
    while m lt 4
      let dint[2 + 2*m] = da + (carry[m] - 0.5 - xa)/slope
      let m = m + 1
    end
  end
  * after the first of a pair: the second, on the other side of the carry
  if i ge 2 and i lt 9 and (i - 2*floor(i/2)) eq 0
    let m = floor((i - 2)/2)
    if inputs[i] lt carry[m]
      let dint[i + 1] = dint[i] + (carry[m] + 0.5 - inputs[i])/slope
    else
      let dint[i + 1] = dint[i] + (carry[m] - 0.5 - inputs[i])/slope
    end
  end
  * the hits just placed, each within its slot
  let p = 2
  while p lt 10
    let m = floor((p - 2)/2)
    if (i eq 1 and (p - 2*floor(p/2)) eq 0) or (p eq i + 1 and i ge 2)
      if dint[p] lt 0.6n or dint[p] gt dmax[m]
        let dps = dint[p]*1e12
        echo "ERROR: conversion $&p needs an interval of $&dps ps, outside its slot"
        set nerr = 1
        let dint[p] = 1n
      end
    end
    let p = p + 1
  end
  if i eq 1
    let th = stops[2] - dint[2]
    alter @vhit2[pulse] = [ 0 $&vdv $&th 30p 30p 5n 1 1 ]
    let th = stops[4] - dint[4]
    alter @vhit4[pulse] = [ 0 $&vdv $&th 30p 30p 5n 1 1 ]
    let th = stops[6] - dint[6]
    alter @vhit6[pulse] = [ 0 $&vdv $&th 30p 30p 5n 1 1 ]
    let th = stops[8] - dint[8]
    alter @vhit8[pulse] = [ 0 $&vdv $&th 30p 30p 5n 1 1 ]
  end
  if i eq 2
    let th = stops[3] - dint[3]
    alter @vhit3[pulse] = [ 0 $&vdv $&th 30p 30p 5n 1 1 ]
  end
  if i eq 4
    let th = stops[5] - dint[5]
    alter @vhit5[pulse] = [ 0 $&vdv $&th 30p 30p 5n 1 1 ]
  end
  if i eq 6
    let th = stops[7] - dint[7]
    alter @vhit7[pulse] = [ 0 $&vdv $&th 30p 30p 5n 1 1 ]
  end
  if i eq 8
    let th = stops[9] - dint[9]
    alter @vhit9[pulse] = [ 0 $&vdv $&th 30p 30p 5n 1 1 ]
  end
  * on to the next code
  if i lt 9
    delete all
    if i lt 8
      let tpause = stops[i + 1] + 112n
      stop when time > $&tpause
    end
    resume
  end
  let i = i + 1
end

* each pair's inputs straddle its carry, both within 2 LSB of it (the codes
* may not: a wrong decision moves a code, and the final residue shows it)
let steps = vector(4)
let m = 0
while m lt 4
  let lo = inputs[2 + 2*m]
  let hi = inputs[3 + 2*m]
  let steps[m] = abs(codes[3 + 2*m] - codes[2 + 2*m])
  if lo gt hi
    let lo = inputs[3 + 2*m]
    let hi = inputs[2 + 2*m]
  end
  let cm = carry[m]
  if lo ge cm or hi lt cm or lo lt cm - 2 or hi ge cm + 2
    echo "ERROR: the pair about $&cm has inputs $&lo and $&hi LSB: it does not straddle its carry"
    set nerr = 1
  end
  let m = m + 1
end

* the figures, over the eight pair conversions
let worst = 0
let worstall = 0
let fmin = 10
let fmax = -10
let i = 2
while i lt 10
  if abs(wnear[i]) gt abs(worst)
    let worst = wnear[i]
  end
  if abs(wany[i]) gt abs(worstall)
    let worstall = wany[i]
  end
  if finals[i] lt fmin
    let fmin = finals[i]
  end
  if finals[i] gt fmax
    let fmax = finals[i]
  end
  let i = i + 1
end
let smin = vecmin(steps)
let smax = vecmax(steps)
let wabs = abs(worst)
let waall = abs(worstall)
let c0 = codes[0]
let c1 = codes[1]
let c2 = codes[2]
let c3 = codes[3]
let c4 = codes[4]
let c5 = codes[5]
let c6 = codes[6]
let c7 = codes[7]
let c8 = codes[8]
let c9 = codes[9]
echo "codes: calibration $&c0 $&c1, pairs $&c2 $&c3, $&c4 $&c5, $&c6 $&c7, $&c8 $&c9"
if $nerr eq 0
  echo "worst_residue_lsb = $&wabs"
  echo "worst_residue_any_lsb = $&waall"
  echo "final_residue_min_lsb = $&fmin"
  echo "final_residue_max_lsb = $&fmax"
  echo "min_pair_step = $&smin"
  echo "max_pair_step = $&smax"
end
echo "errors = $nerr"
.endc
.end
