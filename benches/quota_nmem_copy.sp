quota_nmem copy bench: the held current that copy B sinks from o against reader A's current
* A reads (roa and rna high, rnb and rob low) for the whole record, so B is the copy. Each
* hold starts with p2 high while r carries the level, then p2 opens, p2d rises and B holds
* through 1 us before it is read. The first level is I_Q, the second 3 I_Q. The same difference
* read just before p2 opens (track_err_iq_pct) is the drain-voltage term alone.
.include ../cells/quota_bias.spice
.param vdd=3.3
.param iq=1.6667u
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 5u
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcm quota_bias

* role drives, static through 100 ohm
Vroa roas 0 {vdd}
Vrna rnas 0 {vdd}
Vrnb rnbs 0 0
Vrob robs 0 0
Rroa roas roa 100
Rrna rnas rna 100
Rrnb rnbs rnb 100
Rrob robs rob 100

* p2 opens at 2 us and 5.5 us; p2d follows it one edge later, as from quota_clk's inverter
Vp2 p2s 0 PWL(0 {vdd} 2u {vdd} 2.005u 0 3.5u 0 3.505u {vdd} 5.5u {vdd} 5.505u 0)
Vp2d p2ds 0 PWL(0 0 2.005u 0 2.010u {vdd} 3.505u {vdd} 3.510u 0 5.505u 0 5.510u {vdd})
Rp2 p2s p2 100
Rp2d p2ds p2d 100

* core branch: the level into r from a node at 1.2 V, read by a 0 V source
Vcore core 0 1.2
Ir core rin PWL(0 {iq} 3.5u {iq} 3.505u {3*iq})
Vrm rin r 0
* stage B's memory drain
Vo o 0 1.5

XDUT 0 r o p2 p2d rna rnb roa rob vbnc quota_nmem

.tran 5n 6.6u
.control
run
rusage traniter
meas tran ir_t avg i(vrm) from=1.8u to=2.0u
meas tran io_t avg i(vo) from=1.8u to=2.0u
meas tran ir_1 avg i(vrm) from=2.8u to=3.0u
meas tran io_1 avg i(vo) from=2.8u to=3.0u
meas tran ir_3 avg i(vrm) from=6.3u to=6.5u
meas tran io_3 avg i(vo) from=6.3u to=6.5u
let track_err_iq_pct = (-io_t - ir_t) / ir_t * 100
let copy_err_iq_pct = (-io_1 - ir_1) / ir_1 * 100
let copy_err_3iq_pct = (-io_3 - ir_3) / ir_3 * 100
let copy_err_pct = abs(copy_err_iq_pct)
if abs(copy_err_3iq_pct) > copy_err_pct
  let copy_err_pct = abs(copy_err_3iq_pct)
end
print track_err_iq_pct copy_err_iq_pct copy_err_3iq_pct copy_err_pct
.endc
.end
