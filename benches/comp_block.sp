* comp_block: petac_comp on the converter's top plates - gain, bandwidth, decisions, recovery, tail headroom
*
* The comparator's inputs are the DAC's top plates: petac_cdac (word 0, reset
* switch open), the idle pump (U and D low) and the bias bank at PCODE 22,
* which also gives VBNC. The test signal reaches the plates through 0.5 pF
* bench capacitors whose far plates the sources drive; 10 Mohm holds the
* plates' DC at VCM (tau 78 us; the plates' leakage at 85 C, ~150 pA, moves
* them 1.5 mV: 1 Gohm let them sit 0.1-0.15 V high at the hot corners).
* LSB at the comparator, from two .ac runs at 1 MHz (Ct: the top plate's
* whole capacitance, comparator included, without the bench capacitor Cs):
*   references +-0.5 (word 0): vd_ref = 1022 Cu / (Ct + Cs)
*   far plates +-0.5:          vd_far = Cs / (Ct + Cs)
*   lsb = 2 Vr Cu / Ct = 2 Vr vd_ref / (1022 (1 - vd_far))
* flsb (far-plate differential for one LSB) is then set to lsb / vd_far, so
* the inputs below are in the measured LSB at every corner.
* LATCH: 160 MHz, high for the first half of each cycle; the input changes at
* each LATCH fall, as the SAR's bits do, so the preamplifier recovers within
* the low half cycle.
*
* Decision k (LATCH rise at 6.25 ns + k 6.25 ns), input in LSB, expected Q:
*   k=0 +256 1 | k=1 -0.5 0 (recovery) | k=2 +0.5 1 | k=3 -0.5 0
*   k=4 -256 0 | k=5 +0.5 1 (recovery) | k=6 -512 0 | k=7 +512 1
*   k=8 -0.5 0 (after +512)
* decide_ok (k=2,3), recover_ok (k=1,5), large_input_ok (k=6,7),
* recover_512_ok (k=8) hold for the nominal devices; under mismatch the
* offset (comp_offset) exceeds 0.5 LSB.

.include benches/tdc_pcode22.inc
.param vcm=0.55 vrp=0.725 vrn=0.375 flsb=9.7m
.param tp=6.25n tf0=9.375n

VDD vdd 0 {vdd}
VVCM vcm 0 {vcm}
VRP vrefp 0 dc {vrp} ac 0
VRN vrefn 0 dc {vrn} ac 0
IB vdd ibias 10u
RIB vdd ibias 20Meg
CIB ibias 0 0.5p
XBIAS vdd 0 ibias p5 p4 p3 p2 p1 p0 ipump vcasp vbnc vbd petac_bias
XPUMP vdd 0 ipump 0 0 inp inn vcm ng pd pg petac_pump
XPF vdd 0 ipump ng pd pg petac_pump_filter
XDAC vdd 0 inp inn vcm vrefp vrefn 0 0 0 0 0 0 0 0 0 0 0 petac_cdac

VL latch 0 pulse(0 {vdd} 6.25n 50p 50p 3.075n 6.25n)

* far plates: +x/2 on P, -x/2 on N, x in LSB times flsb
VP bp 0 dc {vcm} ac 0.5 pwl(
+ 0 {vcm} 3.125n {vcm} 3.225n {vcm+128*flsb}
+ {tf0} {vcm+128*flsb} {tf0+0.1n} {vcm-0.25*flsb}
+ {tf0+tp} {vcm-0.25*flsb} {tf0+tp+0.1n} {vcm+0.25*flsb}
+ {tf0+2*tp} {vcm+0.25*flsb} {tf0+2*tp+0.1n} {vcm-0.25*flsb}
+ {tf0+3*tp} {vcm-0.25*flsb} {tf0+3*tp+0.1n} {vcm-128*flsb}
+ {tf0+4*tp} {vcm-128*flsb} {tf0+4*tp+0.1n} {vcm+0.25*flsb}
+ {tf0+5*tp} {vcm+0.25*flsb} {tf0+5*tp+0.1n} {vcm-256*flsb}
+ {tf0+6*tp} {vcm-256*flsb} {tf0+6*tp+0.1n} {vcm+256*flsb}
+ {tf0+7*tp} {vcm+256*flsb} {tf0+7*tp+0.1n} {vcm-0.25*flsb} )
VN bn 0 dc {vcm} ac -0.5 pwl(
+ 0 {vcm} 3.125n {vcm} 3.225n {vcm-128*flsb}
+ {tf0} {vcm-128*flsb} {tf0+0.1n} {vcm+0.25*flsb}
+ {tf0+tp} {vcm+0.25*flsb} {tf0+tp+0.1n} {vcm-0.25*flsb}
+ {tf0+2*tp} {vcm-0.25*flsb} {tf0+2*tp+0.1n} {vcm+0.25*flsb}
+ {tf0+3*tp} {vcm+0.25*flsb} {tf0+3*tp+0.1n} {vcm+128*flsb}
+ {tf0+4*tp} {vcm+128*flsb} {tf0+4*tp+0.1n} {vcm-0.25*flsb}
+ {tf0+5*tp} {vcm-0.25*flsb} {tf0+5*tp+0.1n} {vcm+256*flsb}
+ {tf0+6*tp} {vcm+256*flsb} {tf0+6*tp+0.1n} {vcm-256*flsb}
+ {tf0+7*tp} {vcm-256*flsb} {tf0+7*tp+0.1n} {vcm+0.25*flsb} )
XCSP bp inp cap_cmim w=18u l=18u
XCSN bn inn cap_cmim w=18u l=18u
RDP inp vcm 10meg
RDN inn vcm 10meg

* its own supply source, for its current
VDDC vddc 0 {vdd}
* PRE_ON high: the preamplifier biased throughout, as in a conversion
XD vddc 0 inp inn latch vdd vbnc q petac_comp
* Q carries the routed CMP pin with its wire
CQ q 0 21f

* the SR latch starts holding Q = 0, so the first decision must flip it
.ic v(xd.qi)=0

.control
set num_threads=1
set nerr = 0

* reference span Vr from the operating point
op
let vr = v(vrefp) - v(vrefn)
set vrs = $&vr

* ---- preamplifier gain and bandwidth, far plates driven (LATCH low)
ac dec 40 1meg 20g
let vdin = mag(v(inp)-v(inn))
let gd = mag(v(xd.op)-v(xd.om))/vdin
let g0 = -1
meas ac g0 find gd at=1e6 > /dev/null
let vfar = -1
meas ac vfar find vdin at=1e6 > /dev/null
if g0 lt 0 or vfar lt 0
  echo "ERROR: preamp gain measure failed"
  set nerr = 1
end
let g3 = g0/sqrt(2)
let f3 = -1
meas ac f3 when gd=g3 fall=1 > /dev/null
if f3 lt 0
  echo "ERROR: preamp bandwidth measure failed"
  set nerr = 1
end
let f3m = f3/1e6
echo "preamp_gain = $&g0"
echo "preamp_bw_mhz = $&f3m"
set vfars = $&vfar

* ---- the references driven instead: the DAC's share of the plates
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter @vrp[acmag] = 0.5
alter @vrn[acmag] = 0.5
alter @vrn[acphase] = 180
ac lin 2 1meg 2meg
let vref = mag(v(inp)-v(inn))
let vra = mean(vref)
let vfa = $vfars
let lsb = 2*$vrs*vra/(1022*(1 - vfa))
let lsbm = lsb*1e3
let fl = lsb/vfa
echo "lsb_mv = $&lsbm"
echo "cs_share = $&vfa"
set fls = $&fl
set lsbs = $&lsb
alter @vrp[acmag] = 0
alter @vrn[acmag] = 0

* ---- transient with the inputs in measured LSB
alterparam flsb = $fls
reset
save v(vdd) v(inp) v(inn) v(q) v(latch) i(VDDC) v(xd.tail) v(xd.cm)
tran 10p 65n 0 20p
let vdiff = v(inp)-v(inn)
let vh = 0.5*vecmax(v(vdd))
let lsb = $lsbs

* tail node and input-pair Vds with balanced inputs, LATCH low
let tv = -1
meas tran tv find v(xd.tail) at=3n > /dev/null
let vpd = v(xd.cm) - v(xd.tail)
let pv = -1
meas tran pv find vpd at=3n > /dev/null
if tv lt 0 or pv lt 0
  echo "ERROR: tail measure failed"
  set nerr = 1
end
echo "tail_v = $&tv"
echo "pair_vds_v = $&pv"

* the comparator's own supply current over eight latching cycles (k=1..8)
let isu = 1
meas tran isu avg i(VDDC) from=12.25n to=62.25n > /dev/null
if isu gt 0
  echo "ERROR: supply current measure failed"
  set nerr = 1
end
let iua = -isu*1e6
echo "i_supply_ua = $&iua"

* Q 3 ns after each LATCH rise
let expq = vector(9)
let expq[0] = 1
let expq[1] = 0
let expq[2] = 1
let expq[3] = 0
let expq[4] = 0
let expq[5] = 1
let expq[6] = 0
let expq[7] = 1
let expq[8] = 0
let qok = vector(9)
let k = 0
while k lt 9
  let ts = 6.25e-9 + k*6.25e-9 + 3.0e-9
  let tr = 6.25e-9 + k*6.25e-9
  let qs = -9
  meas tran qs find v(q) at=$&ts > /dev/null
  let vk = -9
  meas tran vk find vdiff at=$&tr > /dev/null
  if qs lt -1
    echo "ERROR: Q sample failed at decision $&k"
    set nerr = 1
  end
  let qb = qs gt vh
  let qk = qb eq expq[k]
  let qok[k] = qk
  let vkl = vk/lsb
  echo "decision $&k: input $&vkl LSB, Q $&qs V, right $&qk"
  let k = k + 1
end
let dok = qok[2] * qok[3]
let rok = qok[1] * qok[5]
let bok = qok[6] * qok[7]
let b8 = qok[8]

* decision time: LATCH at 50 % to Q at 50 %, +0.5 LSB after -0.5 LSB (k=2,
* Q rises) and -0.5 LSB after +0.5 LSB (k=3)
let td2 = -1
meas tran td2 when v(q)=vh rise=1 td=18.75n > /dev/null
let td3 = -1
meas tran td3 when v(q)=vh fall=1 td=25n > /dev/null
if td2 lt 0 or td3 lt 0
  echo "ERROR: decision time measure failed"
  set nerr = 1
end
let t2 = (td2 - 18.775e-9)*1e12
let t3 = (td3 - 25.025e-9)*1e12
let tdm = t2
if t3 gt tdm
  let tdm = t3
end
echo "t_decide_rise_ps = $&t2"
echo "t_decide_fall_ps = $&t3"
echo "t_decide_ps = $&tdm"
if $nerr eq 0
  echo "decide_ok = $&dok"
  echo "recover_ok = $&rok"
  echo "large_input_ok = $&bok"
  echo "recover_512_ok = $&b8"
end
echo "errors = $nerr"
.endc
.end
