* petac_pump_filter: RC filters of the pump's mirror gates (review R8)
* 800 kohm x 2 pF: a 100 kHz pole on the gate lines of the NMOS and PMOS
* output units, so the bias bank's and the diodes' noise, which moves the
* P source and the N sink together, is removed above the pole. Kept out of
* the drawn pump core: the resistors and capacitors are larger than it.
.subckt petac_pump_filter VDD VSS IPUMP NG PD PG
XRN IPUMP NG VSS rhigh w=0.5u l=250u   ; ~810 kohm (rhigh, 1.6 kohm/sq)
XCN NG VSS cap_cmim w=36u l=36u        ; 1.95 pF, linear, no gate leakage
XRP PD PG VSS rhigh w=0.5u l=250u      ; same 100 kHz filter
XCP PG VDD cap_cmim w=36u l=36u
.ends petac_pump_filter
