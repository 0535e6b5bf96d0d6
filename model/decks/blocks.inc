* blocks.inc: the converter's analog blocks without the PFD and the logic
* As in the converter: references and IBIAS through the stated source network,
* the pump on the DAC's top plates, the comparator on them with LATCH low.
* The deck gives u, d, rst, b9..b0, pre_on and the PCODE bits p5..p0.
.param vcm=0.55 vrp=0.725 vrn=0.375 rref=1 cdec=2n rcm=10 ccm=500p

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* references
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

* IBIAS
IB vdd ibias 10u
RIB vdd ibias 20Meg
CIB ibias 0 0.5p

XBIAS vdd 0 ibias p5 p4 p3 p2 p1 p0 ipump vcasp vbnc vbd petac_bias
XPUMP vdd 0 ipump u d topp topn vcm ng pd pg petac_pump
XPF vdd 0 ipump ng pd pg petac_pump_filter
XCDAC vdd 0 topp topn vcm vrefp vrefn rst b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 petac_cdac
XCOMP vdd 0 topp topn 0 pre_on vbnc cmp petac_comp
CQ cmp 0 5f
.ic v(xcomp.qi)=0
