quota-accumulator frame bench: the cell driven by quota_seq's RTL through d_cosim
* Hand-written. Frames of 1, 2 and 5 clocks at 1 MHz back to back, with seeded inputs of
* -1.25 to +1.25 uA a clock in steps of 0.25 uA (tb/quota_frame.sv's CODE_MAX); the
* harness (make frame-harness) and its drive are in sequencer.spice.
.include ../cells/quota_accu.spice
.include ../cells/quota_cell.spice
.include quota_next.spice
.param vdd=3.3 vddl=1.2
.param release=40n

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vdd2 vdd2 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 5u
Iref2 vref iref2 5u

* SEQUENCER AND INPUT
.include sequencer.spice

* CELL
XDUT vdd vddl 0 iref inp inn outp outn phi1 phi2 dump quota_accu

* LOAD
* the next cell's input stage: its summing nodes load the outputs through 0 V sources
* that read them
Vop outp nxp 0
Von outn nxn 0
XNXT vdd2 0 iref2 nxp nxn quota_next

* INITIAL STATE
* The hold nodes have no DC path while both phases are low at t = 0: start them near their
* quiescent values (N memories near vbn, P memories near vbp); the first dump sets the state measured.
* Stage A's parity latch starts with A reading: a latch left to the operating point can sit at
* its metastable point, and with mismatch the operating point then fails to converge.
.ic v(xdut.xcell.xnma.ga)={0.85} v(xdut.xcell.xnma.gb)={0.85} v(xdut.xcell.xpma.ga)={(vdd-0.9)} v(xdut.xcell.xpma.gb)={(vdd-0.9)}
.ic v(xdut.xcell.xnoa.h)={0.85} v(xdut.xcell.xpoa.h)={(vdd-0.9)}
.ic v(xdut.xcell.xnmb.ga)={0.85} v(xdut.xcell.xnmb.gb)={0.85} v(xdut.xcell.xpmb.ga)={(vdd-0.9)} v(xdut.xcell.xpmb.gb)={(vdd-0.9)}
.ic v(xdut.xcell.xnob.h)={0.85} v(xdut.xcell.xpob.h)={(vdd-0.9)}
.ic v(xdut.xcell.xclk.par)=0 v(xdut.xcell.xclk.ps)={vdd} v(xdut.xcell.xclk.pm)=0 v(xdut.xcell.xclk.pmb)={vdd}

* RUN
* Reset is released at 40 ns and phi1 of the first clock rises near 121 ns; the record ends
* 60 ns after done rises in the ninth clock, the first clock of the frame after the 1, 2 and
* 5 clock frames (the held sum is read 40 ns after done rises).
.save v(phi1) v(phi2) v(dump) v(done) i(vop) i(von) v(xua) v(vdd) v(xdut.xcell.p1) v(xdut.xcell.p2)
.tran 2.0000n 8680.0000n 0 20.0000n
.control
* XSPICE devices make ngspice tighten trtol from 7 to 1; the other benches run at 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let phi1 = v(phi1)
let phi2 = v(phi2)
let dump = v(dump)
let done = v(done)
let iop = i(vop)
let ion = i(von)
let x = v(xua)*1e-6
let supply = v(vdd)
let p1 = v(xdut.xcell.p1)
let p2 = v(xdut.xcell.p2)
wrdata record.txt phi1 phi2 dump done iop ion x supply p1 p2
rusage elapsed time traniter tranpoints
.endc
.end
