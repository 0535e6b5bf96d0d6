* petac_pfd: phase-frequency detector with a delayed-clock edge choice and a turn-on delay
* Static logic of sg13_lv devices, L = 0.13 um; unit inverter Wn 0.5 um,
* Wp 1.0 um (PMOS about half the NMOS current per um: sizing/tables).

* ---- gates (local to this block) ----
.subckt petac_pfd_inv VDD VSS A Y wn=0.5u wp=1.0u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u   ; pull-up, 2x NMOS width for equal edges
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u   ; pull-down
.ends petac_pfd_inv

* Slow delay inverter: L = 0.26 um halves the current per um, so a tap of
* 0.25 ns needs half the stages of a minimum chain (fewer edges to skew).
.subckt petac_pfd_dinv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.26u   ; 2x NMOS width, long L for ~50 ps a stage
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.26u   ; long L for ~50 ps a stage
.ends petac_pfd_dinv

.subckt petac_pfd_nand2 VDD VSS A B Y
XMPA Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u  ; parallel pull-ups, unit width
XMPB Y B VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMNA Y A NX VSS sg13_lv_nmos w=1.0u l=0.13u   ; two in series: 2x unit width
XMNB NX B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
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

* ---- the detector ----
.subckt petac_pfd VDD VSS HIT CLK ARM_N HIT_EN U D DONE STOP
* input buffers: identical on HIT and CLK so their edges see the same delay
XBH1 VDD VSS HIT HITB petac_pfd_inv
XBH2 VDD VSS HITB HITI petac_pfd_inv wn=1u wp=2u
XBC1 VDD VSS CLK CLKB petac_pfd_inv
XBC2 VDD VSS CLKB CLKI petac_pfd_inv wn=1u wp=2u

* clear from ARM_N: CLR high while ARM_N is low
XAR1 VDD VSS ARM_N CLR petac_pfd_inv wn=1u wp=2u     ; drives four flip-flops
XAR2 VDD VSS CLR CLRB petac_pfd_inv wn=1u wp=2u

* CLK delay line. Mid tap after 7 slow stages (~0.53 ns from CLK at tt with
* the buffers): a hit is taken by a CLK edge if it reaches the arm flip-flop
* before the mid tap, i.e. up to ~0.15-0.2 ns after that CLK edge at every
* corner, so hits 0-200 ps before an edge are all clear of the wrap. End tap
* 7 slow stages later (~0.47 ns): twice the arm flip-flop's clock-to-Q
* (0.22 ns at tt, pfd_block), so a metastable arm flip-flop has ~0.2 ns more
* to resolve before the stop flip-flop samples it (slow stages: ~67 ps each
* at tt, sizing/tables/inv_delay.csv gives 22 ps for an L = 0.13 um
* inverter at light load). The mid tap's count is odd (one inverter restores
* the sense), the end tap's even (two inverters buffer it).
XD1 VDD VSS CLKI CD1 petac_pfd_dinv
XD2 VDD VSS CD1 CD2 petac_pfd_dinv
XD3 VDD VSS CD2 CD3 petac_pfd_dinv
XD4 VDD VSS CD3 CD4 petac_pfd_dinv
XD5 VDD VSS CD4 CD5 petac_pfd_dinv
XD6 VDD VSS CD5 CD6 petac_pfd_dinv
XD7 VDD VSS CD6 CD7 petac_pfd_dinv
XD8 VDD VSS CD7 CD8 petac_pfd_dinv
XD9 VDD VSS CD8 CD9 petac_pfd_dinv
XD10 VDD VSS CD9 CD10 petac_pfd_dinv
XD11 VDD VSS CD10 CD11 petac_pfd_dinv
XD12 VDD VSS CD11 CD12 petac_pfd_dinv
XD13 VDD VSS CD12 CD13 petac_pfd_dinv
XD14 VDD VSS CD13 CD14 petac_pfd_dinv
XTM VDD VSS CD7 CKMID petac_pfd_inv           ; mid tap, rising with CLK
XTE VDD VSS CD14 CKEND_N petac_pfd_inv        ; end tap
XTE2 VDD VSS CKEND_N CKEND petac_pfd_inv

* hit enable: the hit flip-flop takes HIT_EN OR HITQ, so HIT_EN low blanks a
* new hit before a refresh (design review D1) but never clears one taken
XHE1 VDD VSS HIT_EN HITQ HEN petac_pfd_nor2
XHE2 VDD VSS HEN HED petac_pfd_inv

* flip-flops
XFH VDD VSS HED HITI CLR CLRB HITQ petac_pfd_dff       ; hit flip-flop
XFA VDD VSS HITQ CKMID CLR CLRB ARMQ petac_pfd_dff     ; arm flip-flop, mid tap
XFS VDD VSS ARMQ CKEND CLR CLRB STOPQ petac_pfd_dff    ; stop flip-flop, end tap

* DONE: hit AND stop, delayed by the turn-on time T_on and latched in a NAND
* set-reset latch (set by the delayed BOTHN low, reset by CLRB low). T_on is
* the NAND, two inverters, the latch and the output gates: ~0.25 ns at tt.
XDA VDD VSS HITQ STOPQ BOTHN petac_pfd_nand2
XDT1 VDD VSS BOTHN DT1 petac_pfd_inv           ; two plain stages: polarity kept,
XDT2 VDD VSS DT1 SETN petac_pfd_inv            ; T_on trimmed to ~0.25 ns
XDL1 VDD VSS SETN DONEB DONEQ petac_pfd_nand2   ; DONEQ = 1 once set
XDL2 VDD VSS CLRB DONEQ DONEB petac_pfd_nand2   ; DONEB = 0 once set; CLRB low clears
XDN VDD VSS DONEQ DONEN petac_pfd_inv wn=1u wp=2u ; drives both output gates
XDO VDD VSS DONEN DONE petac_pfd_inv wn=1u wp=2u  ; to the logic's bridge

* U and D: identical NAND + inverter, identical loads
XUN VDD VSS HITQ DONEN UN petac_pfd_nand2
XUO VDD VSS UN U petac_pfd_inv wn=2u wp=4u        ; 4x unit: drives the pump's switch drivers
XDNA VDD VSS STOPQ DONEN DN petac_pfd_nand2
XDO2 VDD VSS DN D petac_pfd_inv wn=2u wp=4u       ; same as U's

* STOP port (second review, case 3) and the matching dummy load on HITQ
XSO1 VDD VSS STOPQ STOPN petac_pfd_inv
XSO2 VDD VSS STOPN STOP petac_pfd_inv wn=2u wp=4u   ; drives the user's counter capture
XHD1 VDD VSS HITQ HITDN petac_pfd_inv               ; dummy: same load on hit as on stop
XSD1 VDD VSS VSS STOPQ STOPDN petac_pfd_nor2        ; dummy: matches the hit enable's load on HITQ
.ends petac_pfd
