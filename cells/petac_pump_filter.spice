* petac_pump_filter: RC filters of the pump's mirror gates, outside the drawn core
.subckt petac_pump_filter VDD VSS IPUMP NG PD PG
* Below the pole a gate line carries kT/C whatever R is, so C is large and
* R small; R sets t_PCODE (47 us to settle at slow_cold, biasstep).
XRN IPUMP NG VSS rhigh w=0.5u l=48u    ; ~155 kohm (rhigh, 1.6 kohm/sq): pole near 60 kHz
XCN NG VSS cap_cmim w=100u l=100u      ; ~15 pF, linear, no gate leakage
XRP PD PG VSS rhigh w=0.5u l=48u       ; same filter
XCP PG VDD cap_cmim w=100u l=100u
.ends petac_pump_filter
