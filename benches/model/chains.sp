quota-accumulator model bench: stage A into stage B, the four signal chains of the cell clocked on their own
* Each chain is a core branch's stage-A memory and the stage-B memory it feeds, as in quota_cell:
* top (quota_pmem into quota_nout) and bottom (quota_nmem into quota_pout), on both sides. A
* bench current feeds each core branch. The summing node and the next cell's input are
* vcm, each read by a 0 V source.
* Branch level, changed mid-phi1 like the bench inputs: I_Q for clocks 0 to 3, 3 I_Q for 4 to 7,
* I_Q/3 for 8 to 11. Stage A tracks in phi2 and stage B in the next phi1, so the feedback sampled
* at the end of phi2 of clock m carries the level of clock m - 1, and in the clock of a step
* also what the step couples into stage A's held copy while stage B tracks it.
.param vdd=3.3
.param iq=1.6667u
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 5u
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcm quota_bias
XW1 vbn 0 cparasitic c=20f
XW2 vbnc 0 cparasitic c=20f
XW3 vbp 0 cparasitic c=20f
XW4 vbpc 0 cparasitic c=20f
XW5 vcm 0 cparasitic c=20f

* CLOCKS
* the bench's phases through 100 ohm with 5 ns edges; dump held low
Vph1 ph1s 0 PULSE(0 {vdd} 60n 5n 5n 432.5n 1000n)
Vph2 ph2s 0 PULSE(0 {vdd} 560n 5n 5n 432.5n 1000n)
Rph1 ph1s phi1 100
Rph2 ph2s phi2 100
Vdmp dump 0 0
XCLK vdd 0 phi1 phi2 dump p1 p1b sn snb sp spb sdn sdp p2 p2b p2d d db rna rnb roa rob quota_clk
XW13 p1 0 cparasitic c=20f
XW14 p1b 0 cparasitic c=20f
XW15 p2 0 cparasitic c=20f
XW16 p2b 0 cparasitic c=20f
XW22 p2d 0 cparasitic c=10f
XW20 sn 0 cparasitic c=20f
XW21 snb 0 cparasitic c=20f
XW23 sp 0 cparasitic c=20f
XW24 spb 0 cparasitic c=20f
XW25 sdn 0 cparasitic c=10f
XW26 sdp 0 cparasitic c=10f
XW27 rna 0 cparasitic c=20f
XW28 rnb 0 cparasitic c=20f
XW29 roa 0 cparasitic c=20f
XW30 rob 0 cparasitic c=20f
XW17 d 0 cparasitic c=20f
XW18 db 0 cparasitic c=20f

* CORE BRANCHES
Ita ta 0 PWL(0 {iq} 4262.5n {iq} 4267.5n {3*iq} 8262.5n {3*iq} 8267.5n {iq/3})
Iba 0 ba PWL(0 {iq} 4262.5n {iq} 4267.5n {3*iq} 8262.5n {3*iq} 8267.5n {iq/3})
Itb tb 0 PWL(0 {iq} 4262.5n {iq} 4267.5n {3*iq} 8262.5n {3*iq} 8267.5n {iq/3})
Ibb 0 bb PWL(0 {iq} 4262.5n {iq} 4267.5n {3*iq} 8262.5n {3*iq} 8267.5n {iq/3})

* SIDE A
XPMA vdd ta ua p2 p2b rna rnb roa rob vbpc quota_pmem
XNMA 0 ba la p2 p2d rna rnb roa rob vbnc quota_nmem
XNOA 0 ua fna ona vcm p1 sn snb sdn d db vbnc quota_nout
XPOA vdd la fpa opa vcm p1 p1b sp spb sdp d db vbpc quota_pout
Vfna vcm fna 0
Vona vcm ona 0
Vfpa vcm fpa 0
Vopa vcm opa 0

* SIDE B
XPMB vdd tb ub p2 p2b rna rnb roa rob vbpc quota_pmem
XNMB 0 bb lb p2 p2d rna rnb roa rob vbnc quota_nmem
XNOB 0 ub fnb onb vcm p1 sn snb sdn d db vbnc quota_nout
XPOB vdd lb fpb opb vcm p1 p1b sp spb sdp d db vbpc quota_pout
Vfnb vcm fnb 0
Vonb vcm onb 0
Vfpb vcm fpb 0
Vopb vcm opb 0

* WIRE LOADS
XW5a ta 0 cparasitic c=10f
XW6a ba 0 cparasitic c=10f
XW7a tb 0 cparasitic c=10f
XW8a bb 0 cparasitic c=10f
XW9a ua 0 cparasitic c=10f
XW10a la 0 cparasitic c=10f
XW11a ub 0 cparasitic c=10f
XW12a lb 0 cparasitic c=10f

* The hold nodes have no DC path while both phases are low at t = 0: start them near their
* quiescent values, and the parity latch with A reading, as the cell's benches do.
.ic v(xnma.ga)={0.85} v(xnma.gb)={0.85} v(xpma.ga)={(vdd-0.9)} v(xpma.gb)={(vdd-0.9)}
.ic v(xnmb.ga)={0.85} v(xnmb.gb)={0.85} v(xpmb.ga)={(vdd-0.9)} v(xpmb.gb)={(vdd-0.9)}
.ic v(xnoa.h)={0.85} v(xpoa.h)={(vdd-0.9)} v(xnob.h)={0.85} v(xpob.h)={(vdd-0.9)}
.ic v(xclk.par)=0 v(xclk.ps)={vdd} v(xclk.pm)=0 v(xclk.pmb)={vdd}
.save v(phi1) v(phi2) v(dump) i(vfna) i(vona) i(vfpa) i(vopa) i(vfnb) i(vonb) i(vfpb) i(vopb)
.tran 2n 12010n 0 20n
.control
set wr_singlescale
set wr_vecnames
run
let phi1 = v(phi1)
let phi2 = v(phi2)
let dump = v(dump)
* every column the current a chain carries: quota_nout sinks it, quota_pout sources it
let fna = i(vfna)
let ona = i(vona)
let fpa = -i(vfpa)
let opa = -i(vopa)
let fnb = i(vfnb)
let onb = i(vonb)
let fpb = -i(vfpb)
let opb = -i(vopb)
wrdata chains.txt phi1 phi2 dump fna ona fpa opa fnb onb fpb opb
rusage elapsed time traniter tranpoints
.endc
.end
