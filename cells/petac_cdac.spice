* petac_cdac: two binary cap_cmim arrays, bottom-plate drivers, bootstrapped reset to VCM

* ---- local inverter (VDD rails) ----
.subckt petac_cdac_inv VDD VSS A Y wn=0.5u wp=1u ngn=1 ngp=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}   ; 2x the NMOS: PMOS ~half the current per um (mos_pmos.csv)
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}   ; set per bit by the caller
.ends petac_cdac_inv

* ---- one bit: predriver, two bottom-plate drivers, two capacitors ----
* k: bit; wn/wp: drivers, ngn/ngp their fingers (at most 5 um each: the
* kit's PSP loses current on wider ones); pwn/pwp: predrivers (~1/10 taper)
.subckt petac_cdac_bit VDD VSS B TOPP TOPN VREFP VREFN k=0 wn=0.5u wp=0.9u ngn=1 ngp=1 pwn=0.5u pwp=1u pgn=1 pgp=1 au=1.93
.param nu = {pow(2,k)}
.param su = {2*au*nu}
.param lc = {(su - sqrt(su*su - 4*au*au*nu))/2}
.param wc = {su - lc}
XI1 VDD VSS B BN petac_cdac_inv wn={pwn} wp={pwp} ngn={pgn} ngp={pgp}  ; BN = NOT B
XI2 VDD VSS BN BP petac_cdac_inv wn={pwn} wp={pwp} ngn={pgn} ngp={pgp} ; BP = B
* P side: B = 1 puts the bottom plate at VREFN
XMPP BOTP BP VREFP VREFP sg13_lv_pmos w={wp} l=0.13u ng={ngp} ; |Vgs| 0.725 V; own n-well at VREFP: no body effect
XMNP BOTP BP VREFN VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}   ; Vgs VDD - 0.375 V
* N side: B = 1 puts the bottom plate at VREFP
XMPN BOTN BN VREFP VREFP sg13_lv_pmos w={wp} l=0.13u ng={ngp} ; as XMPP
XMNN BOTN BN VREFN VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}   ; as XMNP
* one cap_cmim with the area and perimeter of 2^k units of au x au um
* (1.93 um: with the 0.45 fF its drawn straps add, a 2.0 um unit's 6.3 fF):
* w l = au^2 2^k um2, 2 (w + l) = 4 au 2^k um
XCP TOPP BOTP cap_cmim w={wc*1e-6} l={lc*1e-6}   ; top plate (less parasitic) on TOPP
XCN TOPN BOTN cap_cmim w={wc*1e-6} l={lc*1e-6}   ; as XCP
.ends petac_cdac_bit

* ---- bootstrapped gate for the reset switches ----
.subckt petac_cdac_boost VDD VSS VCM RST G
XIR VDD VSS RST RSTB petac_cdac_inv wn=1u wp=2u        ; RSTB: drives MN1, MN4
XCB CTOP CBOT cap_cmim w=14u l=14u                     ; 296 fF: ~8x the switch gates
XMP1 CTOP G VDD CTOP sg13_lv_pmos w=2u l=0.13u         ; charges CB while off; its well rides on CTOP
XMN1 CBOT RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u       ; CB's bottom to 0 while off
XMN5 CBOT G VCM VSS sg13_lv_nmos w=2u l=0.13u          ; CB's bottom to VCM while on
XMP2 G P CTOP CTOP sg13_lv_pmos w=3u l=0.13u           ; CB's top to the gate while on
XMP3 P G CTOP CTOP sg13_lv_pmos w=0.3u l=0.5u          ; holds MP2 off while off (weak)
XMN6 P RST CBOT VSS sg13_lv_nmos w=1u l=0.13u          ; turns MP2 on (beats MP3)
XMN3 G VDD K VSS sg13_lv_nmos w=2u l=0.13u             ; keeps MN4's drain under VDD
XMN4 K RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u          ; pulls G to 0 while off
.ends petac_cdac_boost

.subckt petac_cdac VDD VSS TOPP TOPN VCM VREFP VREFN RST_TOP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0
* MSB drivers: ~155 and ~110 ohm on 3.2 pF at slow_cold (a scratch
* operating-point run); bits 9-7 scale by 2^(k-9), bits 6-0 at 2.5x that
* (PMOS) and 4x (NMOS: the drawn plates' ~3 fF a unit to VSS slowed bit 5's
* fall to VREFN past its row at slow_cold), floor 0.8/0.9 um. Bit 5 as
* bit 6, and both with 4x predrivers: bit 5 steps 3.1 ns before its latch
* and its charge is the references' worst there (refsettle, slow_hot)
XB9 VDD VSS B9 TOPP TOPN VREFP VREFN petac_cdac_bit k=9 wn=40u wp=70u ngn=8 ngp=14 pwn=4u pwp=8u pgn=1 pgp=2
XB8 VDD VSS B8 TOPP TOPN VREFP VREFN petac_cdac_bit k=8 wn=20u wp=35u ngn=4 ngp=7 pwn=2u pwp=4u
XB7 VDD VSS B7 TOPP TOPN VREFP VREFN petac_cdac_bit k=7 wn=10u wp=17.5u ngn=2 ngp=4 pwn=1u pwp=2u
XB6 VDD VSS B6 TOPP TOPN VREFP VREFN petac_cdac_bit k=6 wn=20u wp=22u ngn=4 ngp=5 pwn=2.4u pwp=4.8u
XB5 VDD VSS B5 TOPP TOPN VREFP VREFN petac_cdac_bit k=5 wn=20u wp=22u ngn=4 ngp=5 pwn=2.4u pwp=4.8u
XB4 VDD VSS B4 TOPP TOPN VREFP VREFN petac_cdac_bit k=4 wn=5u wp=5.5u ngn=1 ngp=2
XB3 VDD VSS B3 TOPP TOPN VREFP VREFN petac_cdac_bit k=3 wn=2.5u wp=2.75u
XB2 VDD VSS B2 TOPP TOPN VREFP VREFN petac_cdac_bit k=2 wn=1.3u wp=1.4u
XB1 VDD VSS B1 TOPP TOPN VREFP VREFN petac_cdac_bit k=1 wn=0.8u
XB0 VDD VSS B0 TOPP TOPN VREFP VREFN petac_cdac_bit k=0 wn=0.8u
XCDP TOPP VREFN cap_cmim w=1.93u l=1.93u   ; dummy unit: 1024 units a side, plate where a 1 bit's is
XCDN TOPN VREFP cap_cmim w=1.93u l=1.93u   ; as XCDP

* reset to VCM
XBST VDD VSS VCM RST_TOP G petac_cdac_boost    ; one boost: both switches open at one instant
XRSP TOPP G VCM VSS sg13_lv_nmos w=10u l=0.13u ng=2   ; ~110 ohm at slow_cold (Vgs 0.94 V, switch_ron.csv)
XRSN TOPN G VCM VSS sg13_lv_nmos w=10u l=0.13u ng=2   ; as XRSP
XIRD VDD VSS RST_TOP RSTD petac_cdac_inv                   ; the dummies' gate: RST_TOP's complement
XDMP TOPP RSTD TOPP VSS sg13_lv_nmos w=5u l=0.13u   ; shorted half-width dummy: takes back ~half the charge
XDMN TOPN RSTD TOPN VSS sg13_lv_nmos w=5u l=0.13u   ; as XDMP
.ends petac_cdac
