* cdac_block: petac_cdac block bench - reset from far off VCM, settling at the threshold, bit-9 weight
* The DAC's top plates carry its next stages as in the converter: petac_comp
* (LATCH pulsed where the SAR decides), the idle pump (U and D low) and the
* bias bank at PCODE 22, which feeds both. Top plates start 0.3 V away from
* VCM (.ic). Bit lines switch in 30 ps, as the logic's bridges do.
*
* Timeline (ns), bit updates on the SAR's falling edges (42.5 + k 6.25). The
* reset word is 288, so that each tested step ends at the comparator's
* threshold, where a settling error could turn a decision:
*   5-36.25      reset, B = 288 (RST_TOP low for the first 5 ns: the boost charges)
*   42.5         B = 544 (-256 LSB)
*   48.75        B = 288: B9 cleared, B8 set (+256 LSB); error 9.3 ns later, at
*                the two-cycle LATCH (58.125), against the value at 67.45
*   67.5, 73.75  B = 256, then 320 (B6 set, -64 LSB); LATCH at 83.125
*   86.25        B = 288: B6 cleared, B5 set (+32 LSB net); error 2.8 ns later,
*                before the one-cycle LATCH at 89.375, against the value at 98.7
*   98.75-130    second reset, B = 511
*   136.25       B = 512: the bit-9 weight against bits 0-8 plus one LSB
*   148.75       B5 set (-32 LSB): the LSB at the comparator near its threshold
* Settled values are taken with LATCH low: while it is high the plates move
* by up to ~0.1% of vd (the comparator's input charge as the latch fires).
.include benches/tdc_pcode22.inc
* the DAC's neighbours, for signoff/petac_cdac.toml, which lists the DAC alone
.include cells/petac_bias.spice
.include cells/petac_pump.spice
.include cells/petac_pump_filter.spice
.include cells/petac_comp.spice
.param vcm=0.55 vrp=0.725 vrn=0.375 rref=1 cdec=2n rcm=10 ccm=500p
VDD vdd 0 {vdd}
* references through the converter's stated source network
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
IB vdd ibias 10u
RIB vdd ibias 20Meg
CIB ibias 0 0.5p
XBIAS vdd 0 ibias p5 p4 p3 p2 p1 p0 ipump vcasp vbnc vbd petac_bias
XPUMP vdd 0 ipump 0 0 topp topn vcm ng pd pg petac_pump
XPF vdd 0 ipump ng pd pg petac_pump_filter
* PRE_ON high: the preamplifier biased throughout, as in a conversion
XCOMP vdd 0 topp topn latch vdd vbnc cmp petac_comp
CQ cmp 0 5f
VLAT latch 0 pwl(0 0 58.125n 0 58.15n {vdd} 61.225n {vdd} 61.25n 0
+ 83.125n 0 83.15n {vdd} 86.225n {vdd} 86.25n 0 89.375n 0 89.4n {vdd} 92.475n {vdd} 92.5n 0)

VRST rst 0 pwl(0 0 5n 0 5.03n {vdd} 36.25n {vdd} 36.28n 0 98.75n 0 98.78n {vdd} 130n {vdd} 130.03n 0)
VB9 b9 0 pwl(0 0 42.5n 0 42.53n {vdd} 48.75n {vdd} 48.78n 0 136.25n 0 136.28n {vdd})
VB8 b8 0 pwl(0 {vdd} 42.5n {vdd} 42.53n 0 48.75n 0 48.78n {vdd} 136.25n {vdd} 136.28n 0)
VB7 b7 0 pwl(0 0 98.75n 0 98.78n {vdd} 136.25n {vdd} 136.28n 0)
VB6 b6 0 pwl(0 0 73.75n 0 73.78n {vdd} 86.25n {vdd} 86.28n 0 98.75n 0 98.78n {vdd} 136.25n {vdd} 136.28n 0)
VB5 b5 0 pwl(0 {vdd} 67.5n {vdd} 67.53n 0 86.25n 0 86.28n {vdd} 136.25n {vdd} 136.28n 0 148.75n 0 148.78n {vdd})
VBL blo 0 pwl(0 0 98.75n 0 98.78n {vdd} 136.25n {vdd} 136.28n 0)
XDUT vdd 0 topp topn vcm vrefp vrefn rst b9 b8 b7 b6 b5 blo blo blo blo blo petac_cdac
.ic v(topp)=0.85 v(topn)=0.25 v(xcomp.qi)=0
.control
set num_threads=1
option method=gear
save v(topp) v(topn) v(xdut.g)
tran 20p 161.25n 0 100p
let vd = v(topp) - v(topn)
set nerr = 0
let vd_rst = 9
let vd_rel = 9
let vd_set = 9
let vd_fin = 9
let vd5_set = 9
let vd5_fin = 9
let vb0 = 9
let vb1 = 9
let vb2 = 9
let g_max = -9
meas tran vd_rst find vd at=36.2n
meas tran vd_rel find vd at=42.4n
meas tran vd_set find vd at=58.05n
meas tran vd_fin find vd at=67.45n
meas tran vd5_set find vd at=89.05n
meas tran vd5_fin find vd at=98.7n
meas tran vb0 find vd at=136.15n
meas tran vb1 find vd at=148.65n
meas tran vb2 find vd at=161.15n
meas tran g_max max v(xdut.g) from=10n to=36n
if vd_rst gt 1 or vd_rel gt 1 or vd_set gt 1 or vd_fin gt 1 or vd5_set gt 1 or vd5_fin gt 1
  echo "ERROR: a measure failed"
  set nerr = 1
end
if vb0 gt 1 or vb1 gt 1 or vb2 gt 1 or g_max lt 0
  echo "ERROR: a measure failed"
  set nerr = 1
end
* LSB at the comparator, 2 Vr Cu / Ct with Ct the whole top plate (the
* comparator and the pump on it): bit 5's step at 512, near the threshold
let lsb = (vb1 - vb2)/32
if lsb le 0
  echo "ERROR: LSB has the wrong sign"
  set nerr = 1
  let lsb = 1
end
let lsb_mv = lsb*1e3
let resid_lsb = vd_rst/lsb
let inj_lsb = (vd_rel - vd_rst)/lsb
let settle_lsb = (vd_set - vd_fin)/lsb
let settle5_lsb = (vd5_set - vd5_fin)/lsb
* 511 -> 512 steps by -(W9 - W0..8): one LSB when the weights are right
let bit9_err = -(vb1 - vb0)/lsb - 1
let g_boost = g_max - 0.55
echo "lsb_mv = $&lsb_mv"
echo "boost_vgs = $&g_boost"
if $nerr eq 0
  echo "reset_residue_lsb = $&resid_lsb"
  echo "release_step_lsb = $&inj_lsb"
  echo "msb_settle_err_lsb = $&settle_lsb"
  echo "bit5_settle_err_lsb = $&settle5_lsb"
  echo "bit9_error_lsb = $&bit9_err"
end
echo "errors = $nerr"
.endc
.end
