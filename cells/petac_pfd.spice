* petac_pfd: phase-frequency detector with a delayed-clock edge choice and a turn-on delay

* ---- gates (local to this block) ----
.subckt petac_pfd_inv VDD VSS A Y wn=0.5u wp=1.0u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u   ; pull-up, 2x NMOS width for equal edges
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u   ; pull-down
.ends petac_pfd_inv

* Tap: an NMOS against a 2.5 uA pull-up from VBP switches Y near the NMOS
* threshold, whatever VDD, so a ramp's X need not rise to VDD/2; once Y
* falls a PMOS from VDD pulls X up, so the edge regenerates. PRE (low while
* CLK is low) resets Y at once.
.subckt petac_pfd_tap VDD VSS VBP PRE X Y
XMP Y VBP VDD VDD sg13_lv_pmos w=0.5u l=2u    ; the VBP diode's copy: 2.5 uA
XMN Y X VSS VSS sg13_lv_nmos w=1u l=0.13u     ; threshold near Vtn
XMF X Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; feedback, weaker than the ramp's reset
XMS Y PRE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; reset while CLK is low
.ends petac_pfd_tap

* Delay ramp: R is precharged to VDD while CLK is low and falls at the
* line's sink current once steered; X rises once R is a PMOS threshold below
* VDD. R's capacitor hangs from VDD and the detector's source is VDD, so
* the swing to the threshold does not depend on VDD: C/I and |Vgs| set the
* delay (design review D4).
.subckt petac_pfd_ramp VDD VSS VBP PRE RST R X c=2u
XMP R PRE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; precharge, small: little gate kick
XC R VDD cap_cmim w={c} l={c}                 ; to VDD, not to VSS
XMPD X R VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; detector: wide, fires near |Vtp|
XMR X RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; reset while CLK is low
.ends petac_pfd_ramp

.subckt petac_pfd_nand2 VDD VSS A B Y wn=1u wp=1u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u  ; parallel pull-ups, unit width
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMNA Y A NX VSS sg13_lv_nmos w={wn} l=0.13u   ; two in series: 2x unit width
XMNB NX B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends petac_pfd_nand2

.subckt petac_pfd_nor2 VDD VSS A B Y
XMPA Y A PX VDD sg13_lv_pmos w=3.0u l=0.13u   ; two in series, and Q's rising edge is
XMPB PX B VDD VDD sg13_lv_pmos w=3.0u l=0.13u   ; the timed one: 3x unit width
XMNA Y A VSS VSS sg13_lv_nmos w=0.75u l=0.13u ; parallel pull-downs
XMNB Y B VSS VSS sg13_lv_nmos w=0.75u l=0.13u
.ends petac_pfd_nor2

* Transmission gate, on while C = 1 (CB = 0).
.subckt petac_pfd_tg A Y C CB VDD VSS w=0.5u
XMN A C Y VSS sg13_lv_nmos w={w} l=0.13u      ; minimum unless on a critical path
XMP A CB Y VDD sg13_lv_pmos w={w} l=0.13u
.ends petac_pfd_tg

* Weak keeper inverter: minimum width, L = 0.26 um, so it loads the latch
* node little and a transmission gate overrides it at once.
.subckt petac_pfd_kinv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=0.5u l=0.26u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.26u
.ends petac_pfd_kinv

* Static master-slave D flip-flop, rising edge, asynchronous clear CLR
* (active high, CLRB its complement). The master keeps NOT D through a NAND
* with CLRB and the slave gives Q through a NOR with CLR, so a clear stores a
* consistent 0 in both latches and its release never makes a false 1.
* Sized for clock-to-Q: the arm flip-flop must hand its output to the stop
* flip-flop within the mid-to-end gap of the delay line (metastability time).
.subckt petac_pfd_dff VDD VSS D CK CLR CLRB Q
XI1 VDD VSS CK CKB petac_pfd_inv wn=1u wp=2u  ; local clock phases: each drives 4 TGs
XI2 VDD VSS CKB CKI petac_pfd_inv wn=1u wp=2u
XT1 D M CKB CKI VDD VSS petac_pfd_tg          ; master open while CK low
XNA VDD VSS M CLRB MB petac_pfd_nand2         ; MB = NOT D, forced 1 by clear
XIF1 VDD VSS MB MF petac_pfd_kinv             ; master keeper (weak)
XT2 MF M CKI CKB VDD VSS petac_pfd_tg         ; closes the master while CK high
XT3 MB S CKI CKB VDD VSS petac_pfd_tg w=1u    ; slave open while CK high: on the clock-to-Q path
XNO VDD VSS S CLR QI petac_pfd_nor2           ; Q = D, forced 0 by clear
XIF2 VDD VSS QI SF petac_pfd_kinv             ; slave keeper (weak)
XT4 SF S CKB CKI VDD VSS petac_pfd_tg         ; closes the slave while CK low
XIQ1 VDD VSS QI QN petac_pfd_inv wn=1u wp=2u  ; output buffer keeps loads off the latch
XIQ2 VDD VSS QN Q petac_pfd_inv wn=2u wp=4u   ; drives two gates and a wire
.ends petac_pfd_dff

* Delay line sink. The ramps integrate its noise current from the CLK edge
* to the end tap, so its channel noise is most of the stop edge's jitter,
* and that noise follows gm: the sink runs about six times as dense as the
* VBD diode (gm/I 4.5 against 10.3 at tt), at L = 4 um, since the channel
* noise of a longer device rises within the ramp's band. Eight times as
* dense left it out of saturation at slow_hot, where its drain follows VDD:
* 0.97 ps/mV of supply there (ripple). Its diode is two of its fingers in
* series, fed from VBD through a PMOS mirror; a diode of one narrower
* finger, or a PMOS of W/L 1/8, left the mirror too little Vds at slow_hot.
* Long chain devices keep their flicker noise low, and the RC on the sink's
* gate takes the chain's white noise out of the ramp's band.
.subckt petac_pfd_sink VDD VSS VBDF LD
XMBN VBQ VBDF VSS VSS sg13_lv_nmos w=2u l=8u       ; an eighth of a VBD unit: ~1.3 uA
XMBQ VBQ VBQ VDD VDD sg13_lv_pmos w=4u l=8u        ; PMOS diode: 32 um2 for flicker, |Vgs| low
XMBR VBS VBQ VDD VDD sg13_lv_pmos w=4u l=8u        ; its copy into the sink's diode
XMD1 VBS VBS SD VSS sg13_lv_nmos w=0.35u l=4u      ; two sink fingers in series:
XMD2 SD VBS VSS VSS sg13_lv_nmos w=0.35u l=4u      ; 1/16 of the sink's W/L
XRBS VBS VBSF VSS rhigh w=0.5u l=100u              ; ~270 kohm, no DC current
XCBS VBSF VSS cap_cmim w=30u l=30u                 ; ~1.35 pF: pole ~0.4 MHz
XMLS LD VBSF VSS VSS sg13_lv_nmos w=2.8u l=4u ng=8 ; eight 0.35 um fingers: 20 uA
.ends petac_pfd_sink

* ---- the detector ----
.subckt petac_pfd VDD VSS HIT CLK ARM_N HIT_EN VBD U D DONE STOP
* input buffers: identical on HIT and CLK so their edges see the same delay
XBH1 VDD VSS HIT HITB petac_pfd_inv
XBH2 VDD VSS HITB HITI petac_pfd_inv wn=1u wp=2u
XBC1 VDD VSS CLK CLKB petac_pfd_inv
XBC2 VDD VSS CLKB CLKI petac_pfd_inv wn=1u wp=2u

* clear from ARM_N: CLR high while ARM_N is low
XAR1 VDD VSS ARM_N CLR petac_pfd_inv wn=1u wp=2u     ; drives four flip-flops
XAR2 VDD VSS CLR CLRB petac_pfd_inv wn=1u wp=2u

* local bias: VBD filtered; VBP, a PMOS gate that tracks VDD, for the taps'
* pull-ups and the turn-on detector's load; VBT for the turn-on sink
XRBD VBD VBDF VSS rhigh w=0.5u l=6u           ; ~10-20 kohm: pole ~10-20 MHz
XCBD VBDF VSS cap_cmim w=16u l=16u            ; ~0.4 pF
XMB1 VBP VBDF VSS VSS sg13_lv_nmos w=2u l=4u ; quarter unit: 2.5 uA
XMBP VBP VBP VDD VDD sg13_lv_pmos w=0.5u l=2u ; PMOS diode, 2.5 uA: VBP ~0.75 V under VDD
XCBP VBP VDD cap_cmim w=4u l=4u               ; holds VBP to VDD at speed
XMB3 VBT VBP VDD VDD sg13_lv_pmos w=0.5u l=2u ; 2.5 uA
XMBT VBT VBT VSS VSS sg13_lv_nmos w=0.5u l=1u ; the turn-on sink's unit, dense: little drain
XCBT VBT VSS cap_cmim w=12u l=12u             ; holds VBT against the sink's drain kick

* CLK delay line: one 20 uA sink and two ramps. The sink always runs,
* steered into VDD while CLK is low, out of the first ramp once CLK rises,
* then out of the second once the first has fired, so no node below a ramp
* is charged when it starts. The mid tap clocks the arm
* flip-flop: a hit is taken by a CLK edge if its HITQ is there before the
* mid tap. The end tap clocks the stop flip-flop at least twice the arm
* flip-flop's clock-to-Q later, the time that a metastable arm flip-flop
* has to resolve. Each tap leaves its ramp through a threshold inverter and
* one plain inverter: gate delay follows VDD, so as few gates as possible.
XLS VDD VSS VBDF LD petac_pfd_sink                  ; 20 uA, dense: see petac_pfd_sink
XMLY VDD CLKB LD VSS sg13_lv_nmos w=2u l=0.13u      ; into VDD while CLK is low
XMLW1 R1 M1 LD VSS sg13_lv_nmos w=2u l=0.13u        ; out of the first ramp until it fires
XMLW2 R2 CKMID LD VSS sg13_lv_nmos w=2u l=0.13u     ; then out of the second
XR1 VDD VSS VBP CLKI CLKB R1 X1 petac_pfd_ramp c=2u
XTM1 VDD VSS VBP CLKI X1 M1 petac_pfd_tap
XTM2 VDD VSS M1 CKMID petac_pfd_inv wn=1u wp=2u     ; mid tap: arm clock, second steer
XR2 VDD VSS VBP CLKI CLKB R2 X2 petac_pfd_ramp c=3u
XTE1 VDD VSS VBP CLKI X2 M2 petac_pfd_tap
XTE2 VDD VSS M2 CKEND petac_pfd_inv wn=1u wp=2u     ; end tap: stop clock

* hit enable: the hit flip-flop takes HIT_EN OR HITQ, so HIT_EN low blanks a
* new hit before a refresh (design review D1) but never clears one taken
XHE1 VDD VSS HIT_EN HITQ HEN petac_pfd_nor2
XHE2 VDD VSS HEN HED petac_pfd_inv

* flip-flops
XFH VDD VSS HED HITI CLR CLRB HITQ petac_pfd_dff       ; hit flip-flop
XFA VDD VSS HITQ CKMID CLR CLRB ARMQ petac_pfd_dff     ; arm flip-flop, mid tap
XFS VDD VSS ARMQ CKEND CLR CLRB STOPQ petac_pfd_dff    ; stop flip-flop, end tap

* DONE: hit AND stop, delayed by the turn-on time T_on. RT is precharged
* while either flip-flop is clear and falls at 20 uA from VDD once both are
* set; XT rises when XTND, on RT, carries less than its 80 uA load. RT's
* swing to there, VDD less ~0.6 V, is largest at fast_hot, where the gates
* after it are fastest, so T_on spreads less than a gate chain (1.3x over
* the corners against 2.2x, pfd_block). Nothing holds a static current: XT
* is pulled low by XTND until RT falls, and the load only conducts once STOP
* is set, until RT is gone. DONE stays set until ARM_N clears both.
XTPH RT HITQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u   ; precharge, one per input
XTPS RT STOPQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XTNH RT HITQ TN1 VSS sg13_lv_nmos w=1u l=0.13u     ; starved NAND: hit and stop
XTNS TN1 STOPQ TN2 VSS sg13_lv_nmos w=1u l=0.13u
XTNB TN2 VBT VSS VSS sg13_lv_nmos w=4u l=1u       ; eight VBT units: 20 uA, little drain
XCT RT VSS cap_cmim w=1.14u l=1.14u                ; minimum MIM, ~2 fF, and ~4 fF of devices
XTND XT RT VSS VSS sg13_lv_nmos w=2u l=0.13u       ; detector: lets go at ~0.6 V
XTPL LT VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ; load, 32 quarter units: 80 uA
XTPW XT STOPN LT VDD sg13_lv_pmos w=2u l=0.13u     ; load on only once STOP is set
XTPD VDD HITDN VDD VDD sg13_lv_pmos w=2u l=0.13u   ; dummy: same load on HITDN
XDN VDD VSS XT DONEN petac_pfd_inv wn=2u wp=4u     ; drives both output gates: T_on
XDO VDD VSS DONEN DONE petac_pfd_inv              ; to the logic's bridge, light on DONEN

* U and D: identical NAND + inverter, identical loads
XUN VDD VSS HITQ DONEN UN petac_pfd_nand2 wp=2u   ; U's fall from DONEN is in T_on
XUO VDD VSS UN U petac_pfd_inv wn=2u wp=4u        ; 4x unit: drives the pump's switch drivers
XDNA VDD VSS STOPQ DONEN DN petac_pfd_nand2 wp=2u ; same as U's
XDO2 VDD VSS DN D petac_pfd_inv wn=2u wp=4u       ; same as U's

* STOP port (second review, case 3) and the matching dummy load on HITQ
XSO1 VDD VSS STOPQ STOPN petac_pfd_inv
XSO2 VDD VSS STOPN STOP petac_pfd_inv wn=2u wp=4u   ; drives the user's counter capture
XHD1 VDD VSS HITQ HITDN petac_pfd_inv               ; dummy: same load on hit as on stop
XSD1 VDD VSS VSS STOPQ STOPDN petac_pfd_nor2        ; dummy: matches the hit enable's load on HITQ
.ends petac_pfd
