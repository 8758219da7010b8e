quota-accumulator hold bench: the held 8 uA through a phi2 stretched to 100 us, as the sequencer holds it until a conversion
* Hand-written from benches/step.sp (the same surroundings): dump, 8 clocks of +1 uA, then the
* phi2 of clock 9 stays high for 100 us while phi1 stays low; the output is read at the
* usual sample instant of clock 9 and at the end of the stretched phi2.
.include ../cells/quota_accu.spice
.include ../cells/quota_cell.spice
.include ../benches/quota_next.spice
.param vdd=3.3
.param vddl=1.2
* cell supply (its current is the supply figure), the next cell's supply, the sequencer's
* supply vddl, and the reference (5 uA into each iref pin, from a supply of its own: the
* reference is not counted in idd)
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddl vddl 0 {vddl}
Vref vref 0 {vdd}
Iref vref iref 5u
Iref2 vref iref2 5u
* clocks and dump at vddl levels, 5 ns source edges through 10 kohm into 50 fF at each pin,
* as on the generated benches
Vph1 ph1s 0 PULSE(0 {vddl} 25.0000n 5.0000n 5.0000n 470.0000n 1000.0000n 10)
* phi2: nine clocks as PULSE gives them, then the stretched phi2 of clock 9
Vph2 ph2s 0 PWL(0 0 525n 0 530n {vddl} 1000n {vddl} 1005n 0 1525n 0 1530n {vddl} 2000n {vddl} 2005n 0 2525n 0 2530n {vddl} 3000n {vddl} 3005n 0 3525n 0 3530n {vddl} 4000n {vddl} 4005n 0 4525n 0 4530n {vddl} 5000n {vddl} 5005n 0 5525n 0 5530n {vddl} 6000n {vddl} 6005n 0 6525n 0 6530n {vddl} 7000n {vddl} 7005n 0 7525n 0 7530n {vddl} 8000n {vddl} 8005n 0 8525n 0 8530n {vddl} 9000n {vddl} 9005n 0 9525n 0 9530n {vddl} 109525n {vddl} 109530n 0)
Vdmp dmps 0 PWL(0 0 262.5000n 0 267.5000n {vddl} 1262.5000n {vddl} 1267.5000n 0)
Rph1 ph1s phi1 10k
Rph2 ph2s phi2 10k
Rdmp dmps dump 10k
Cph1 phi1 0 50f
Cph2 phi2 0 50f
Cdmp dump 0 50f
* input: +x/2 into inp and -x/2 into inn, from sources with 1 Gohm and 100 fF beside them
Iinp 0 inp PWL(0 0 1262.5000n 0 1267.5000n {5e-07} 9262.5000n {5e-07} 9267.5000n {0})
Iinn 0 inn PWL(0 0 1262.5000n 0 1267.5000n {-5e-07} 9262.5000n {-5e-07} 9267.5000n {-0})
Rsp inp 0 1G
Rsn inn 0 1G
Csp inp 0 100f
Csn inn 0 100f
XDUT vdd vddl 0 iref inp inn outp outn phi1 phi2 dump quota_accu
* the next cell's input stage: its summing nodes load the outputs through 0 V sources
* that read them
Vop outp nxp 0
Von outn nxn 0
XNXT vdd2 0 iref2 nxp nxn quota_next
* The hold nodes have no DC path while both phases are low at t = 0: start them near their
* quiescent values (N memories near vbn, P memories near vbp); the first dump sets the state measured.
* Stage A's parity latch starts with A reading: a latch left to the operating point can sit at
* its metastable point, and with mismatch the operating point then fails to converge.
.ic v(xdut.xcell.xnma.ga)={0.85} v(xdut.xcell.xnma.gb)={0.85} v(xdut.xcell.xpma.ga)={(vdd-0.9)} v(xdut.xcell.xpma.gb)={(vdd-0.9)}
.ic v(xdut.xcell.xnoa.h)={0.85} v(xdut.xcell.xpoa.h)={(vdd-0.9)}
.ic v(xdut.xcell.xnmb.ga)={0.85} v(xdut.xcell.xnmb.gb)={0.85} v(xdut.xcell.xpmb.ga)={(vdd-0.9)} v(xdut.xcell.xpmb.gb)={(vdd-0.9)}
.ic v(xdut.xcell.xnob.h)={0.85} v(xdut.xcell.xpob.h)={(vdd-0.9)}
.ic v(xdut.xcell.xclk.par)=0 v(xdut.xcell.xclk.ps)={vdd} v(xdut.xcell.xclk.pm)=0 v(xdut.xcell.xclk.pmb)={vdd}
.save v(phi1) v(phi2) v(dump) i(vop) i(von) v(inp) v(inn) v(xdut.vcm) i(vdd)
.tran 2.0000n 109600.0000n 0 20.0000n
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
let idd = -i(vdd)
wrdata record.txt phi1 phi2 dump iop ion vinp vinn vcm idd
* output at clock 9's usual sample instant and at the end of the stretched phi2
meas tran y_start find i(vop) at=9997.5n
meas tran yn_start find i(von) at=9997.5n
meas tran y_end find i(vop) at=109500n
meas tran yn_end find i(von) at=109500n
let held_ua = (y_start - yn_start) * 1e6
let droop_na_per_us = ((y_end - yn_end) - (y_start - yn_start)) * 1e9 / 99.5025
let hold_us_10na = 10 / (abs(droop_na_per_us) + 1e-9)
echo "held_ua = $&held_ua"
echo "droop_na_per_us = $&droop_na_per_us"
echo "hold_us_10na = $&hold_us_10na"
rusage elapsed time traniter tranpoints
.endc
.end
