quota-accumulator stage B hold bench: what quota_nout and quota_pout keep of the current they tracked
* Hand-written. quota_clk drives two quota_nout and two quota_pout, as in quota_cell, from phases
* at quota_seq's timing (0.5 ns edges); each memory tracks a bench current in phi1 at a low and
* a high level of a core branch and holds it from the end of phi1. The main copy of each is read
* into a fixed drain voltage. The change of that current from the end of phi1 to phi2 is what
* the track switch and its dummy leave on the hold node; its difference between the two levels
* a uA of level, in permille, is what the memory adds to the loop gain.
.include ../cells/quota_bias.spice
.include ../cells/quota_clk.spice
.include ../cells/quota_nout.spice
.include ../cells/quota_pout.spice
.param vdd=3.3
.param lo=0.8u
.param hi=3.3u
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 5u
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcm quota_bias

* CLOCKS
* phi1 high from the start, so that every hold node has its diode at the operating point;
* then one clock at quota_seq's timing, read in its phi2
Vph1 phi1 0 PWL(0 {vdd} 499.75n {vdd} 500.25n 0 1062.25n 0 1062.75n {vdd} 1499.75n {vdd} 1500.25n 0)
Vph2 phi2 0 PWL(0 0 562.25n 0 562.75n {vdd} 999.75n {vdd} 1000.25n 0 1562.25n 0 1562.75n {vdd} 1999.75n {vdd} 2000.25n 0)
Vdmp dump 0 0
XCLK vdd 0 phi1 phi2 dump p1 p1b sn snb sp spb sdn sdp p2 p2b p2d d db rna rnb roa rob quota_clk
* the stage-B drives' wire loads of quota_cell
XW13 p1 0 cparasitic c=20f
XW14 p1b 0 cparasitic c=20f
XW20 sn 0 cparasitic c=20f
XW21 snb 0 cparasitic c=20f
XW23 sp 0 cparasitic c=20f
XW24 spb 0 cparasitic c=20f
XW25 sdn 0 cparasitic c=10f
XW26 sdp 0 cparasitic c=10f
XW17 d 0 cparasitic c=20f
XW18 db 0 cparasitic c=20f

* MEMORIES
* summing node, vcm node and each main copy's drain held at mid-supply; the inputs are the
* stage-A copies' currents (sourced into quota_nout, sunk from quota_pout)
Vsum sum 0 {vdd/2}
Inl vdd inl {lo}
Inh vdd inh {hi}
Ipl ipl 0 {lo}
Iph iph 0 {hi}
XNL 0 inl sum onl sum p1 sn snb sdn d db vbnc quota_nout
XNH 0 inh sum onh sum p1 sn snb sdn d db vbnc quota_nout
XPL vdd ipl sum opl sum p1 p1b sp spb sdp d db vbpc quota_pout
XPH vdd iph sum oph sum p1 p1b sp spb sdp d db vbpc quota_pout
Vonl onl sum 0
Vonh onh sum 0
Vopl sum opl 0
Voph sum oph 0

.control
save i(vonl) i(vonh) i(vopl) i(voph)
tran 0.5n 2010n 0 5n
rusage traniter
* tracked at the end of phi1, held in phi2, both of the clock from 1 us
meas tran nl_t avg i(vonl) from=1470n to=1495n
meas tran nl_h avg i(vonl) from=1700n to=1990n
meas tran nh_t avg i(vonh) from=1470n to=1495n
meas tran nh_h avg i(vonh) from=1700n to=1990n
meas tran pl_t avg i(vopl) from=1470n to=1495n
meas tran pl_h avg i(vopl) from=1700n to=1990n
meas tran ph_t avg i(voph) from=1470n to=1495n
meas tran ph_h avg i(voph) from=1700n to=1990n
let nout_lo_pm = 1000 * (nl_h - nl_t) / nl_t
let nout_hi_pm = 1000 * (nh_h - nh_t) / nh_t
let pout_lo_pm = 1000 * (pl_h - pl_t) / pl_t
let pout_hi_pm = 1000 * (ph_h - ph_t) / ph_t
* the held current's change a uA of level, in permille: each memory's share of the loop gain
let nout_slope_pm = 1000 * ((nh_h - nh_t) - (nl_h - nl_t)) / (nh_t - nl_t)
let pout_slope_pm = 1000 * ((ph_h - ph_t) - (pl_h - pl_t)) / (ph_t - pl_t)
print nout_lo_pm nout_hi_pm pout_lo_pm pout_hi_pm
print nout_slope_pm pout_slope_pm
.endc
.end
