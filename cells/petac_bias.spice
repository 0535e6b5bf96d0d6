* petac_bias: bias mirror bank fed from the bench's 10 uA

.subckt petac_bias_inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u     ; minimum logic: PCODE is static
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; minimum logic
.ends petac_bias_inv

* One DAC bit: n units of 1 uA and their cascodes, straight into IPUMP.
* The bit is switched at the units' gate (to PG, or to VDD when off), so an
* off unit is a long-channel device at Vgs = 0. A series switch in the
* drain leaked 0.21 uA when off at fast_hot (design failures, "Bias DAC:
* off units leaked through their drain switches").
* Units of one bit share one device with ng fingers: their mismatch moves
* the gain only, not the DNL.
.subckt petac_bias_bit VDD VSS P PG VCASP IPUMP n=1
XIN VDD VSS P PN petac_bias_inv
XIB VDD VSS PN PB petac_bias_inv
XTN G PB PG VSS sg13_lv_nmos w=0.3u l=0.13u        ; passes PG, no DC current
XTP G PN PG VDD sg13_lv_pmos w=0.3u l=0.26u        ; long: less leakage into PG when off
XPU G PB VDD VDD sg13_lv_pmos w=0.3u l=0.26u       ; off: gate to VDD
XMU XU G VDD VDD sg13_lv_pmos w={4e-6*n} l=2u ng={n}   ; n units, same density as the reference
XMC IPUMP VCASP XU VDD sg13_lv_pmos w={2e-6*n} l=0.5u ng={n} ; n cascode units (their noise hardly reaches IPUMP)
.ends petac_bias_bit

.subckt petac_bias VDD VSS IBIAS PCODE5 PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 IPUMP VCASP VBNC VBD
* ---- input: cascoded diode ----
* The cascodes' gate is the pin and the lower devices' gate sits one
* resistor drop below it, so every lower device has the same Vds whatever
* its drain does.
XRIN IBIAS NB VSS rhigh w=0.5u l=4u              ; 9-18 kohm: cascode Vds 0.12-0.18 V
XMNIC NB IBIAS XI VSS sg13_lv_nmos w=20u l=1u ng=4   ; cascode
XMNI XI NB VSS VSS sg13_lv_nmos w=8u l=4u            ; input unit, Vds 0.24-0.27 V; 32 um2 for flicker noise
* ---- PMOS reference: ten 1 uA units ----
* The reference and the input chain are common to every DAC unit, so their
* flicker noise reaches IPUMP, and both pump outputs, whole: L = 2 um PMOS
* units (4 x 2 um) and a 4 um input unit cut the pump's noise at 20 ns
* from 14.3 to 11.7 ps (the model's pump22 .noise at tt).
XMNR XR NB VSS VSS sg13_lv_nmos w=8u l=4u            ; 1:1 copy of the input unit
XMNRC PG IBIAS XR VSS sg13_lv_nmos w=20u l=1u ng=4   ; its cascode, as XMNIC
* Wide-swing reference: gate from the top of its cascode, the cascode at
* VCASP as in every DAC bit, so reference and DAC units share one Vsd.
XMPR XRP PG VDD VDD sg13_lv_pmos w=40u l=2u ng=10     ; ten units: |Vgs| 0.36-0.51 V, Vsd 0.17-0.21 V
XMPRC PG VCASP XRP VDD sg13_lv_pmos w=20u l=0.5u ng=10 ; cascode, ten units
XCPG PG VDD cap_cmim w=26u l=26u                      ; ~1 pF: keeps switch kicks off the DAC gates
* ---- the current DAC ----
XB5 VDD VSS PCODE5 PG VCASP IPUMP petac_bias_bit n=32
XB4 VDD VSS PCODE4 PG VCASP IPUMP petac_bias_bit n=16
XB3 VDD VSS PCODE3 PG VCASP IPUMP petac_bias_bit n=8
XB2 VDD VSS PCODE2 PG VCASP IPUMP petac_bias_bit n=4
XB1 VDD VSS PCODE1 PG VCASP IPUMP petac_bias_bit n=2
XB0 VDD VSS PCODE0 PG VCASP IPUMP petac_bias_bit n=1
* ---- cascode gates ----
* VBNC: its own 3 uA diode at the density that the comparator's mirrors
* copy (2.5 uA/um at L=1u), fed from the PMOS reference: the comparator's
* tail line is kept off the input pin's line. Three units and not ten: the
* comparator's gates load VBNC alone, and the 7 uA saved is 8 uW.
XMPVB VBNC PG VDD VDD sg13_lv_pmos w=12u l=2u ng=3    ; three reference units: 3 uA
XMNVB VBNC VBNC VSS VSS sg13_lv_nmos w=1.2u l=1u   ; 3 uA at the comparator's density (its fixed interface)
* VCASP: 5 uA (half an IBIAS copy) out of a PMOS diode, W/L = 1.3/1: VDD -
* ~0.62 V, the cascode gate of the bank's PMOS units (reference, DAC bits,
* VBD), which keep 0.17-0.21 V of Vsd under their cascodes. It drives gates
* alone, so half the first design's 10 uA does (6 uW less).
XMNCP XCP NB VSS VSS sg13_lv_nmos w=4u l=4u          ; half the input unit: 5 uA
XMNCPC VCASP IBIAS XCP VSS sg13_lv_nmos w=10u l=1u ng=2   ; its cascode, half of XMNIC
XMPCP VCASP VCASP VDD VDD sg13_lv_pmos w=1.3u l=1u   ; W/L 1.3 at 5 uA: |Vgs| ~0.63 V at tt (bias_block)
* VBD: 10 uA into the NMOS diode that the PFD's delay sinks copy. The PMOS
* units are cascoded at VCASP, so the diode's current, and with it every
* delay of the PFD, does not follow VDD (design review D4).
XMPBD XBD PG VDD VDD sg13_lv_pmos w=40u l=2u ng=10    ; ten reference units: 10 uA
XMPBDC VBD VCASP XBD VDD sg13_lv_pmos w=20u l=0.5u ng=10 ; cascode, as in every DAC bit
XMNBD VBD VBD VSS VSS sg13_lv_nmos w=8u l=4u ng=2     ; the PFD's sink unit (its fixed interface): long, low Vdsat
.ends petac_bias
