quota_pmem copy: current that B sources into o after tracking A, against A's current, at I_Q and 3 I_Q
.include ../cells/quota_bias.spice
.param vdd=3.3
.param iq=1.6667u

* block supply, and the reference from a supply of its own
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 5u
XB vdd 0 iref vbn vbnc vbp vbpc vcm quota_bias

* A reads, B copies: rnb and rob low, rna and roa high
Vrna rnas 0 {vdd}
Vrnb rnbs 0 0
Vroa roas 0 {vdd}
Vrob robs 0 0
Rrna rnas rna 100
Rrnb rnbs rnb 100
Rroa roas roa 100
Rrob robs rob 100

* link on from the start, open at 1 us; on again at 2.5 us, open at 3.5 us
Vp2 p2s 0 PWL(0 {vdd} 1000n {vdd} 1005n 0 2500n 0 2505n {vdd} 3500n {vdd} 3505n 0)
Vp2b p2bs 0 PWL(0 0 1000n 0 1005n {vdd} 2500n {vdd} 2505n 0 3500n 0 3505n {vdd})
Rp2 p2s p2 100
Rp2b p2bs p2b 100

* core branch: a sink of I_Q, stepped to 3 I_Q while B holds. The reader's diode sets r
* (2.4 V at tt and I_Q, where the whole cell's core branch sits)
Ir r 0 PWL(0 {iq} 2000n {iq} 2005n {3*iq})
* o where stage B's reader holds it (quota_nout's in, about 0.83 V in the whole cell at tt)
Vo o 0 0.85

XDUT vdd r o p2 p2b rna rnb roa rob vbpc quota_pmem

.control
save i(vo) v(r)
tran 1n 4500n
rusage traniter
meas tran io_iq avg i(vo) from=1500n to=1950n
meas tran io_held avg i(vo) from=2200n to=2450n
meas tran io_3iq avg i(vo) from=4000n to=4450n
meas tran r_iq_v avg v(r) from=1500n to=1950n
meas tran r_3iq_v avg v(r) from=4000n to=4450n
let iq = 1.6667e-6
let err_iq_pct = 100 * (io_iq - iq) / iq
let err_3iq_pct = 100 * (io_3iq - 3 * iq) / (3 * iq)
* the held copy's move when the reader steps to 3 I_Q (coupling from ga into gb)
let hold_shift_pct = 100 * (io_held - io_iq) / io_iq
* the worse of the two magnitudes, (a + b + abs(a - b)) / 2
let a1 = abs(err_iq_pct)
let a3 = abs(err_3iq_pct)
let copy_err_pct = (a1 + a3 + abs(a1 - a3)) / 2
print err_iq_pct err_3iq_pct hold_shift_pct
print copy_err_pct
.endc
.end
