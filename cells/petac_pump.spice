* petac_pump: differential cascoded charge pump with current steering (the drawn core)

.subckt petac_pump_inv VDD VSS A Y wn=2u wp=4u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u   ; 2x NMOS width for equal edges
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends petac_pump_inv

* Switch driver: T (true) through two inverters, C (complement) through a
* transmission gate and one inverter, so both phases leave at nearly the same
* time and the switch pairs make before they break.
.subckt petac_pump_drv VDD VSS A T C
XI1 VDD VSS A A1 petac_pump_inv wn=1u wp=2u   ; first stage of the true path
XI2 VDD VSS A1 T petac_pump_inv               ; drives the switch gates
XTN A VDD A2 VSS sg13_lv_nmos w=1u l=0.13u    ; always-on gate, matches XI1's delay
XTP A VSS A2 VDD sg13_lv_pmos w=2u l=0.13u    ; matches XI1's PMOS
XI3 VDD VSS A2 C petac_pump_inv               ; drives the switch gates
.ends petac_pump_drv

.subckt petac_pump VDD VSS IPUMP U D OUTP OUTN VCM NG PD PG
* ---- NMOS reference: gate from the top of its cascode ----
XMNCD IPUMP VCN XD VSS sg13_lv_nmos w=30u l=1u ng=6   ; unit cascode, wide: low Vgs
* Fingers of at most 5 um: the kit's PSP model loses current on wider ones.
XMND XD IPUMP VSS VSS sg13_lv_nmos w=15u l=3u ng=3    ; unit diode: its flicker noise reaches both outputs
* IPUMP sits at 0.55 V at PCODE 63, slow_hot (0.59 V with 5 x 1 um units)

* ---- NMOS outputs: P sink and N sink, 4 units each ----
XMNP1 XSP NG VSS VSS sg13_lv_nmos w=15u l=3u ng=3   ; the diode's unit, each its own mismatch draw
XMNP2 XSP NG VSS VSS sg13_lv_nmos w=15u l=3u ng=3
XMNP3 XSP NG VSS VSS sg13_lv_nmos w=15u l=3u ng=3
XMNP4 XSP NG VSS VSS sg13_lv_nmos w=15u l=3u ng=3
XMNCP SNKP VCN XSP VSS sg13_lv_nmos w=120u l=1u ng=24   ; 4 unit cascodes' width
XMNN1 XSN NG VSS VSS sg13_lv_nmos w=15u l=3u ng=3
XMNN2 XSN NG VSS VSS sg13_lv_nmos w=15u l=3u ng=3
XMNN3 XSN NG VSS VSS sg13_lv_nmos w=15u l=3u ng=3
XMNN4 XSN NG VSS VSS sg13_lv_nmos w=15u l=3u ng=3
XMNCN SNKN VCN XSN VSS sg13_lv_nmos w=120u l=1u ng=24   ; as XMNCP

* ---- PMOS branch: one NMOS unit feeds the PMOS reference ----
XMNB XB NG VSS VSS sg13_lv_nmos w=15u l=3u ng=3    ; one NMOS unit: IPUMP into the PMOS diode
XMNCB PD VCN XB VSS sg13_lv_nmos w=30u l=1u ng=6       ; unit cascode, as the diode's
XMPCD PD VCP XPD VDD sg13_lv_pmos w=20u l=0.5u ng=4    ; unit cascode
* PMOS units at W/L = 50: their thermal noise is most of what they add,
* and a larger Vsg has no room at 1.08 V.
XMPD XPD PD VDD VDD sg13_lv_pmos w=50u l=1u ng=10      ; unit PMOS diode, wide: |Vgs| 0.58 V at 63 uA, slow_cold

* ---- PMOS outputs: P source and N source, 4 units each ----
XMPP1 XQP PG VDD VDD sg13_lv_pmos w=50u l=1u ng=10   ; the PMOS diode's unit, each its own mismatch draw
XMPP2 XQP PG VDD VDD sg13_lv_pmos w=50u l=1u ng=10
XMPP3 XQP PG VDD VDD sg13_lv_pmos w=50u l=1u ng=10
XMPP4 XQP PG VDD VDD sg13_lv_pmos w=50u l=1u ng=10
XMPCP SRCP VCP XQP VDD sg13_lv_pmos w=80u l=0.5u ng=16  ; 4 unit cascodes' width
XMPN1 XQN PG VDD VDD sg13_lv_pmos w=50u l=1u ng=10
XMPN2 XQN PG VDD VDD sg13_lv_pmos w=50u l=1u ng=10
XMPN3 XQN PG VDD VDD sg13_lv_pmos w=50u l=1u ng=10
XMPN4 XQN PG VDD VDD sg13_lv_pmos w=50u l=1u ng=10
XMPCN SRCN VCP XQN VDD sg13_lv_pmos w=80u l=0.5u ng=16  ; as XMPCP

* ---- cascode gates that follow IPUMP ----
* One fixed cascode voltage starved the mirrors at PCODE 63 and pushed the
* diode's cascode out of saturation at PCODE 5, so both gates come from NG.
XMNQ VCP NG VSS VSS sg13_lv_nmos w=7.5u l=3u ng=2   ; half a unit: IPUMP/2 into the VCP diode
XMPBD VCP VCP VDD VDD sg13_lv_pmos w=2u l=1u         ; VCP diode: its density sets the PMOS units' Vsd
XMPQ VCN VCP VDD VDD sg13_lv_pmos w=1.5u l=1u        ; 3/4 of the VCP diode's: 3/8 IPUMP into the VCN diode
XMNBD VCN VCN VSS VSS sg13_lv_nmos w=3u l=4u         ; VCN diode: its density sets the NMOS units' Vds

* ---- switch drivers: U and D see identical loads ----
XDU VDD VSS U UT UC petac_pump_drv
XDD VDD VSS D DT DC petac_pump_drv

* ---- steering switches ----
* 40 um PMOS and 20 um NMOS: about 50 mV at 252 uA (PCODE 63, slow_cold) at
* the end of the plate range each faces, out of the 0.35 V left to the P
* source at 1.08 V with OUTP at 0.73 V.
XSW1 OUTP UC SRCP VDD sg13_lv_pmos w=40u l=0.13u ng=8    ; U: P source to the P plate
XSW2 VCM  UT SRCP VDD sg13_lv_pmos w=40u l=0.13u ng=8    ; else to VCM
XSW3 OUTN UT SNKN VSS sg13_lv_nmos w=20u l=0.13u ng=4    ; U: N sink from the N plate
XSW4 VCM  UC SNKN VSS sg13_lv_nmos w=20u l=0.13u ng=4    ; else from VCM
XSW5 OUTP DT SNKP VSS sg13_lv_nmos w=20u l=0.13u ng=4    ; D: P sink from the P plate
XSW6 VCM  DC SNKP VSS sg13_lv_nmos w=20u l=0.13u ng=4    ; else from VCM
XSW7 OUTN DC SRCN VDD sg13_lv_pmos w=40u l=0.13u ng=8    ; D: N source to the N plate
XSW8 VCM  DT SRCN VDD sg13_lv_pmos w=40u l=0.13u ng=8    ; else to VCM
.ends petac_pump
