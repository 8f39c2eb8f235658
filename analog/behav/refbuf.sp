* refbuf (behavioural view): REF = REFIN, delayed as the behavioural retime's Q follows
* its clock (adc 1 ps, inverter 1 ps, latch 10 + 1 ps, then the same dac), so a
* behavioural loop balances where the transistor one does (analog/refbuf.sp).
* Ports: VDD VSS REFIN REF
.subckt refbuf VDD VSS REFIN REF
Aad [REFIN] [dr] bv_adc
Ainv1 dr drb bv_inv
Ainv2 drb dr2 bv_inv
Abuf dr2 dq bv_buf
Ada [dq] [REF] bv_dac
.ends refbuf
