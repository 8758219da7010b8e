quota-accumulator step bench: the whole cell integrating a known step
* Schedule (quota/measure.py, "step"): clock 0 dump with x = 0; clocks 1 to 8
* x = +1 uA; clock 9 x = 0. T = 1 us, phases of 475 ns, 25 ns gaps, 5 ns edges
* through 100 ohm. The input x is +x/2 into inp and -x/2 into inn, from sources
* with 1 Gohm and 100 fF beside them; it changes in the middle of phi1.
* The outputs go into the summing nodes of a second quota_accu (dump held high)
* through 0 V sources that read them.
.include ../cells/quota_accu.spice
.include ../cells/quota_cell.spice
.param vdd=3.3
Vdd vdd 0 {vdd}
* reference currents (5 uA into each iref pin)
Iref vdd iref 5u
Iref2 vdd iref2 5u
* clocks and dump through 100 ohm, 5 ns edges
Vph1 ph1s 0 PULSE(0 {vdd} 25n 5n 5n 470n 1u)
Vph2 ph2s 0 PULSE(0 {vdd} 525n 5n 5n 470n 1u)
Vdmp dmps 0 PWL(0 0 250n 0 255n {vdd} 1.25u {vdd} 1.255u 0)
Rph1 ph1s phi1 100
Rph2 ph2s phi2 100
Rdmp dmps dump 100
* input: 0.5 uA a side from 1.25 us to 9.25 us
Iinp 0 inp PWL(0 0 1.25u 0 1.255u 0.5u 9.25u 0.5u 9.255u 0)
Iinn 0 inn PWL(0 0 1.25u 0 1.255u -0.5u 9.25u -0.5u 9.255u 0)
Rsp inp 0 1G
Rsn inn 0 1G
Csp inp 0 100f
Csn inn 0 100f
XDUT vdd 0 iref inp inn outp outn phi1 phi2 dump quota_accu
* next cell: its summing nodes load the outputs; dump held high
Vop outp nxp 0
Von outn nxn 0
XNXT vdd 0 iref2 nxp nxn nxo1 nxo2 phi1 phi2 vdd quota_accu
* the next cell's outputs rest on a mid-supply source
Vnx1 nxo1 0 {vdd/2}
Vnx2 nxo2 0 {vdd/2}
* The hold nodes have no DC path while both phases are low at t = 0: start them
* near their quiescent values (N memories near vbn, P memories near vbp); the
* dump in clock 0 sets the state that is measured.
.ic v(xdut.xcell.xnma.h)=0.85 v(xdut.xcell.xnmb.h)=0.85 v(xdut.xcell.xpma.h)={vdd-0.9} v(xdut.xcell.xpmb.h)={vdd-0.9}
.ic v(xdut.xcell.xnoa.h)=0.85 v(xdut.xcell.xnob.h)=0.85 v(xdut.xcell.xpoa.h)={vdd-0.9} v(xdut.xcell.xpob.h)={vdd-0.9}
.ic v(xnxt.xcell.xnma.h)=0.85 v(xnxt.xcell.xnmb.h)=0.85 v(xnxt.xcell.xpma.h)={vdd-0.9} v(xnxt.xcell.xpmb.h)={vdd-0.9}
.ic v(xnxt.xcell.xnoa.h)=0.85 v(xnxt.xcell.xnob.h)=0.85 v(xnxt.xcell.xpoa.h)={vdd-0.9} v(xnxt.xcell.xpob.h)={vdd-0.9}
.tran 2n 10u
.control
set wr_singlescale
set wr_vecnames
run
let phi1 = v(phi1)
let phi2 = v(phi2)
let dump = v(dump)
let iop = i(vop)
let ion = i(von)
let vinp = v(inp)
let vinn = v(inn)
let vcm = v(xdut.vcm)
wrdata record.txt phi1 phi2 dump iop ion vinp vinn vcm
.endc
.end
