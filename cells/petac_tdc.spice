* petac_tdc: the converter, five analog blocks and the SAR logic
* not a leaf: signoff supplies the five blocks, this file the logic
.include cells/petac_sar.spice

.subckt petac_tdc VDD VDDD VSS VCM VREFP VREFN IBIAS HIT CLK CLKC EN
+ PCODE5 PCODE4 PCODE3 PCODE2 PCODE1 PCODE0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY STOP
XPFD VDD VSS HIT CLK ARM_N HIT_EN VBD U D DONE STOP petac_pfd
XBIAS VDD VSS IBIAS PCODE5 PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 IPUMP VCASP VBNC VBD petac_bias
XPUMP VDD VSS IPUMP U D TOPP TOPN VCM NG PD PG petac_pump
XPF VDD VSS IPUMP NG PD PG petac_pump_filter
XCDAC VDD VSS TOPP TOPN VCM VREFP VREFN RST_TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 petac_cdac
XCOMP VDD VSS TOPP TOPN LATCH PRE_ON VBNC CMP petac_comp
CCMP CMP VSS 21f   ; the logic's routed CMP pins and wire (design review F1)
* VDDD feeds the logic alone (design review D4)
XSAR VDDD VSS CLKC EN DONE CMP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 RST_TOP LATCH PRE_ON ARM_N HIT_EN
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID READY petac_sar
.ends petac_tdc
