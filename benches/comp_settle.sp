* comp_settle: petac_comp's first decision after PRE_ON turns the preamplifier on
*
* Two copies of comp_block's set-up (petac_comp on petac_cdac's top plates at
* word 0, the idle pump, its own bias bank at PCODE 22, 0.5 pF bench
* capacitors to the far-plate sources, 10 Mohm to VCM), each with its own
* VBNC: copy A holds Q = 0 and gets +0.5 LSB, copy B holds Q = 1 and gets
* -0.5 LSB, so each first decision must flip the held Q. Q carries 21 fF,
* the routed CMP pin with its wire. The LSB is measured as in comp_block, by
* two .ac runs on copy A with the preamplifier on.
*
* Off state: the transient starts from the operating point with PRE_ON low,
* the limit of a long idle. The input is set at 2 ns, while the
* preamplifier is off, so the charge that the input pair's gates take as it
* turns on stays in the plates' differential, as in a conversion.
*
* Timing, from the routed logic at the slow corner (flow/README.md), used
* at every corner: PRE_ON leaves 1.179 ns after a falling CLKC edge at the
* pin and the first LATCH 1.5 cycles later, 1.61-1.78 ns after a rising
* one. PRE_ON rises at 5 ns and LATCH 9.806 ns later (9.375 + 1.61 - 1.179,
* the shortest lead). The logic samples CMP on the falling CLKC edge 3.125
* ns after LATCH's rising pin edge: Q is read 1.345 ns after LATCH crosses
* VDD/2 (3.125 - 1.78, the earliest; the capturing register's own clock
* delay makes the true instant later).
*
* vbnc_shift_mv: VBNC at the LATCH rise against just before PRE_ON rose.
* turn_on_shift figures: the top plates at the LATCH rise against just
* before PRE_ON rose, differential in LSB and common mode in mV.

.include benches/tdc_pcode22.inc
.param vcm=0.55 vrp=0.725 vrn=0.375 flsb=9.7m
.param ton=5n lead=9.806n tsmp=1.345n
.csparam ton={ton}
.csparam tsmp={tsmp}

VDD vdd 0 {vdd}
VVCM vcm 0 {vcm}
VRP vrefp 0 dc {vrp} ac 0
VRN vrefn 0 dc {vrn} ac 0

* PRE_ON: on (dc) for the .ac runs, off at the transient's operating point
VPRE pre 0 dc {vdd} pwl(0 0 {ton} 0 {ton+25p} {vdd})
VL latch 0 pwl(0 0 {ton+lead} 0 {ton+lead+25p} {vdd})

* ---- copy A: Q held 0, +0.5 LSB
IBA vdd ibiasa 10u
RIBA vdd ibiasa 20Meg
CIBA ibiasa 0 0.5p
XBIASA vdd 0 ibiasa p5 p4 p3 p2 p1 p0 ipumpa vcaspa vbnca vbda petac_bias
XPUMPA vdd 0 ipumpa 0 0 inpa inna vcm nga pda pga petac_pump
XPFA vdd 0 ipumpa nga pda pga petac_pump_filter
XDACA vdd 0 inpa inna vcm vrefp vrefn 0 0 0 0 0 0 0 0 0 0 0 petac_cdac
* far plates: +x/2 on P, -x/2 on N, x in LSB times flsb
VPA bpa 0 dc {vcm} ac 0.5 pwl(0 {vcm} 2n {vcm} 2.1n {vcm+0.25*flsb})
VNA bna 0 dc {vcm} ac -0.5 pwl(0 {vcm} 2n {vcm} 2.1n {vcm-0.25*flsb})
XCSPA bpa inpa cap_cmim w=18u l=18u
XCSNA bna inna cap_cmim w=18u l=18u
RDPA inpa vcm 10meg
RDNA inna vcm 10meg
VDDA vdda 0 {vdd}
XDA vdda 0 inpa inna latch pre vbnca qa petac_comp
CQA qa 0 21f

* ---- copy B: Q held 1, -0.5 LSB
IBB vdd ibiasb 10u
RIBB vdd ibiasb 20Meg
CIBB ibiasb 0 0.5p
XBIASB vdd 0 ibiasb p5 p4 p3 p2 p1 p0 ipumpb vcaspb vbncb vbdb petac_bias
XPUMPB vdd 0 ipumpb 0 0 inpb innb vcm ngb pdb pgb petac_pump
XPFB vdd 0 ipumpb ngb pdb pgb petac_pump_filter
XDACB vdd 0 inpb innb vcm vrefp vrefn 0 0 0 0 0 0 0 0 0 0 0 petac_cdac
VPB bpb 0 dc {vcm} pwl(0 {vcm} 2n {vcm} 2.1n {vcm-0.25*flsb})
VNB bnb 0 dc {vcm} pwl(0 {vcm} 2n {vcm} 2.1n {vcm+0.25*flsb})
XCSPB bpb inpb cap_cmim w=18u l=18u
XCSNB bnb innb cap_cmim w=18u l=18u
RDPB inpb vcm 10meg
RDNB innb vcm 10meg
XDB vdd 0 inpb innb latch pre vbncb qb petac_comp
CQB qb 0 21f

* the held states
.ic v(xda.qi)=0 v(xdb.qi)={vdd}

.control
set num_threads=1
set nerr = 0

op
let vr = v(vrefp) - v(vrefn)
set vrs = $&vr

* ---- LSB at the comparator, as in comp_block (copy A)
ac lin 2 1meg 2meg
let vfa = mean(mag(v(inpa)-v(inna)))
set vfas = $&vfa
alter @vpa[acmag] = 0
alter @vna[acmag] = 0
alter @vrp[acmag] = 0.5
alter @vrn[acmag] = 0.5
alter @vrn[acphase] = 180
ac lin 2 1meg 2meg
let vra = mean(mag(v(inpa)-v(inna)))
let vfa = $vfas
let lsb = 2*$vrs*vra/(1022*(1 - vfa))
let fl = lsb/vfa
set lsbs = $&lsb
set fls = $&fl
let lsbm = lsb*1e3
echo "lsb_mv = $&lsbm"
alter @vrp[acmag] = 0
alter @vrn[acmag] = 0

* ---- the turn-on, both copies
alterparam flsb = $fls
reset
save v(vdd) v(latch) v(qa) v(qb) v(inpa) v(inna) v(inpb) v(innb) v(vbnca) v(vbncb) i(VDDA)
tran 10p 18n 0 20p
let vh = 0.5*vecmax(v(vdd))
let lsb = $lsbs
let vda = v(inpa)-v(inna)
let vdb = v(inpb)-v(innb)
let vca = (v(inpa)+v(inna))/2

let tl = -1
meas tran tl when v(latch)=$&vh rise=1 > /dev/null
if tl lt 0
  echo "ERROR: LATCH edge not found"
  set nerr = 1
  let tl = ton + 9.8e-9
end
let t0 = ton - 0.1e-9
let ts = tl + tsmp

* Q at the sampling instant
let qsa = -9
meas tran qsa find v(qa) at=$&ts > /dev/null
let qsb = -9
meas tran qsb find v(qb) at=$&ts > /dev/null
* decision times, LATCH at VDD/2 to Q at VDD/2
let tqa = -1
meas tran tqa when v(qa)=$&vh rise=1 from=$&tl > /dev/null
let tqb = -1
meas tran tqb when v(qb)=$&vh fall=1 from=$&tl > /dev/null
* inputs, plates and VBNC
let d1a = -9
meas tran d1a find vda at=$&tl > /dev/null
let d1b = -9
meas tran d1b find vdb at=$&tl > /dev/null
let d0a = -9
meas tran d0a find vda at=$&t0 > /dev/null
let c0a = -9
meas tran c0a find vca at=$&t0 > /dev/null
let c1a = -9
meas tran c1a find vca at=$&tl > /dev/null
let b0 = -9
meas tran b0 find v(vbnca) at=$&t0 > /dev/null
let b1 = -9
meas tran b1 find v(vbnca) at=$&tl > /dev/null
let ion = 1
meas tran ion avg i(VDDA) from=10n to=14.5n > /dev/null
let ioff = 1
meas tran ioff avg i(VDDA) from=3n to=4.9n > /dev/null
if qsa lt -1 or qsb lt -1 or d1a lt -1 or d1b lt -1 or d0a lt -1
  echo "ERROR: sample failed"
  set nerr = 1
end
if c0a lt -1 or c1a lt -1 or b0 lt -1 or b1 lt -1 or ion gt 0 or ioff gt 0
  echo "ERROR: sample failed"
  set nerr = 1
end

let oka = qsa gt vh
let okb = qsb lt vh
let fok = oka * okb
let ina = d1a/lsb
let inb = d1b/lsb
let dsh = (d1a - d0a)/lsb
let csh = (c1a - c0a)*1e3
let vbs = (b1 - b0)*1e3
echo "input_lsb_pos = $&ina"
echo "input_lsb_neg = $&inb"
echo "q_at_sample_pos_v = $&qsa"
echo "q_at_sample_neg_v = $&qsb"
echo "turn_on_shift_lsb = $&dsh"
echo "turn_on_shift_cm_mv = $&csh"
echo "vbnc_shift_mv = $&vbs"
let ionu = -ion*1e6
let ioffu = -ioff*1e6
echo "i_on_ua = $&ionu"
echo "i_off_ua = $&ioffu"
* a decision that has not come by the end of the run prints no time
if tqa gt 0
  let tdr = (tqa - tl)*1e12
  echo "t_first_rise_ps = $&tdr"
else
  echo "no rise of Q after the LATCH rise"
end
if tqb gt 0
  let tdf = (tqb - tl)*1e12
  echo "t_first_fall_ps = $&tdf"
else
  echo "no fall of Q after the LATCH rise"
end
if $nerr eq 0
  echo "first_decision_ok = $&fok"
end
echo "errors = $nerr"
.endc
.end
