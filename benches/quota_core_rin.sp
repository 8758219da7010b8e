quota_core summing-node input resistance: inp and inn driven apart about vcm, branch nodes held
.include ../cells/quota_bias.spice
.param vdd=3.3

* core supply, and the reference from a supply of its own
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 5u
XB vdd 0 iref vbn vbnc vbp vbpc vcm quota_bias

* summing nodes at vcm, driven differentially by 0.5 V AC a side
Ecm cm 0 vcm 0 1
Vinp inp cm DC 0 AC 0.5
Vinn inn cm DC 0 AC 0.5 180

* branch nodes where the memories hold them: the top ones 1.2 V under vdd (PMOS memory
* diodes), the bottom ones 1.2 V over vss (NMOS memory diodes)
Vta ta 0 {vdd-1.2}
Vtb tb 0 {vdd-1.2}
Vba ba 0 1.2
Vbb bb 0 1.2

XDUT vdd 0 inp inn ta ba tb bb vbp vbpc vbn vbnc quota_core

.control
op
let iq_ua = -1e6 * i(vta)
print iq_ua
ac lin 1 1k 1k
let rin_inp_kohm = 0.5e-3 / mag(i(vinp))
let rin_inn_kohm = 0.5e-3 / mag(i(vinn))
* the larger side as (a + b + |a - b|) / 2: a '>' in a control line redirects its output
let rin_kohm = (vecmax(rin_inp_kohm) + vecmax(rin_inn_kohm) + abs(vecmax(rin_inp_kohm) - vecmax(rin_inn_kohm))) / 2
print rin_inp_kohm rin_inn_kohm
print rin_kohm
.endc
.end
