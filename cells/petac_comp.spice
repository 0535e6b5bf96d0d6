* petac_comp: the SAR comparator
.subckt petac_comp VDD VSS INP INN LATCH PRE_ON VBNC Q

*** Preamplifier
* tail, switched by PRE_ON
XMT td VBNC VSS VSS sg13_lv_nmos w=81.6u l=1u ng=68   ; 68 units of the bias diode (1.2u/1u): 204 uA
XSW tail pon td VSS sg13_lv_nmos w=20u l=0.13u ng=4   ; in the drain, so the mirror's gate and source stay put
XMK tail VBNC VSS VSS sg13_lv_nmos w=1.2u l=1u ng=1   ; keep-alive, 3 uA: twice the cascode bias's return, so the tail node and vcas stay near their levels while off
* VBNC against the turn-on. The switch takes the mirror from triode to
* saturation, and its channel gives up charge to VBNC, a 3 uA diode: 50-74 mV
* uncancelled, which left the tail 40-50% high at the first LATCH.
XKC poff VBNC poff VSS sg13_lv_nmos w=10.4u l=2u ng=2   ; canceller: its channel forms as the mirror's shrinks; same gate, so it tracks over the corners
XKDN poff pon VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; canceller's driver, from the switch's gate
XKDP poff pon VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XCV VSS VBNC VSS VSS sg13_lv_nmos w=50u l=2u ng=10    ; VBNC hold, ~1 pF of gate: the glitch that the two kicks leave is under 26 mV
* input pair, cascodes, loads
XM1 cm INP tail VSS sg13_lv_nmos w=200u l=1u ng=25   ; L=1u for low Vth, so the tail keeps headroom at slow_cold; 200 um2 for 0.39 mV sigma
XM2 cp INN tail VSS sg13_lv_nmos w=200u l=1u ng=25
XC1 OM vcas cm VSS sg13_lv_nmos w=16u l=0.13u ng=2   ; short: little capacitance on the outputs; shields the pair from the latch's kickback
XC2 OP vcas cp VSS sg13_lv_nmos w=16u l=0.13u ng=2
XR1 VDD OM VSS rppd w=2u l=33.3u   ; ~4.3 kohm: outputs at 0.60-0.65 V at the slow corners, for the latch's NMOS inputs
XR2 VDD OP VSS rppd w=2u l=33.3u
* bandwidth limit
XCB1 VSS OP VSS VSS sg13_lv_nmos w=3.3u l=1u ng=1   ; gate oxide: it rises at ff where the resistors fall, so the pole spreads less than with a MIM
XCB2 VSS OM VSS VSS sg13_lv_nmos w=3.3u l=1u ng=1

*** Cascode bias: vcas = tail + Vgs(replica) + 0.14 V
XBN pb VBNC VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1    ; 1.5 uA, always on: kept small
XBP1 pb pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XBP2 vcas pb VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XRD vcas vd VSS rhigh w=0.5u l=36.5u   ; 100 kohm: the pair's 0.14 V drain-source margin
XD1 vd vd tail VSS sg13_lv_nmos w=0.34u l=0.13u ng=1   ; cascode replica
XCD VSS vcas VSS VSS sg13_lv_nmos w=4u l=4u ng=1     ; ~0.1 pF against common-mode kickback

*** PRE_ON buffer
XPB1N pnb PRE_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPB1P pnb PRE_ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPB2N pon pnb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPB2P pon pnb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

*** LATCH buffer
XIB1N lb LATCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIB1P lb LATCH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIB2N ck lb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   ; latch tail and four resets, ~10 fF
XIB2P ck lb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1

*** StrongARM latch: A falls when OP > OM
XMC s ck VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; small: the inputs integrate longer before regeneration
XMI1 X OP s VSS sg13_lv_nmos w=8u l=0.5u ng=4     ; 4 um2: 2.8 mV sigma, over the preamplifier's gain
XMI2 Y OM s VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMN1 A B X VSS sg13_lv_nmos w=4u l=0.26u ng=2     ; L=0.26u: half the length mismatch of 0.13u, and a lower Vth at slow_cold
XMN2 B A Y VSS sg13_lv_nmos w=4u l=0.26u ng=2
XMP1 A B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2   ; small share of the offset: minimum L
XMP2 B A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* resets
XMR1 A ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR2 B ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR3 X ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMR4 Y ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

*** Buffers: equal, state-independent loads on A and B
XBAN da A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; a NAND latch on A and B gave a memory of several mV
XBAP da A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XBBN db B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBBP db B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

*** NOR SR latch: da sets qi, db resets it
XSAN1 qi db VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSAN2 qi qbi VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSAP1 n1 db VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSAP2 qi qbi n1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSBN1 qbi da VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSBN2 qbi qi VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSBP1 n2 da VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSBP2 qbi qi n2 VDD sg13_lv_pmos w=2u l=0.13u ng=1

*** Output
XOQN Q qbi VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOQP Q qbi VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XODN qd qi VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; dummy: balances the latch
XODP qd qi VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends petac_comp
