quota-accumulator startup bench: power-up in the datasheet's order, then the first frame from quota_seq's RTL
* Hand-written. vdd, the reference and the next cell's supply ramp from 0 in 5 us; vddl, the
* sequencer's 1.2 V domain, stays at 0 until 6 us and is up by 7 us; the sequencer's reset is
* released at 8 us. The harness (make frame-harness) and its drive are in sequencer.spice.
.include ../cells/quota_accu.spice
.include ../cells/quota_cell.spice
.include quota_next.spice
.param vdd=3.3 vddl=1.2
.param release=8u

* SUPPLIES AND REFERENCES
* The cell's supply current is the one judged through the power-up window (idd).
Vdd vdd 0 PWL(0 0 5u {vdd})
Vdd2 vdd2 0 PWL(0 0 5u {vdd})
Vddl vddl 0 PWL(0 0 6u 0 7u {vddl})
Vref vref 0 PWL(0 0 5u {vdd})
Iref vref iref PWL(0 0 5u 5u)
Iref2 vref iref2 PWL(0 0 5u 5u)

* SEQUENCER AND INPUT
* as on the frame bench; the sequencer's outputs are low through the power-up, since it is
* held in reset, and its output cells run from vddl as it ramps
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
* Every node starts at 0 with the supplies, hold nodes and stage A's parity latch included:
* the operating point of the power-up is the one measured.
.ic v(xdut.xcell.xnma.ga)=0 v(xdut.xcell.xnma.gb)=0 v(xdut.xcell.xpma.ga)=0 v(xdut.xcell.xpma.gb)=0
.ic v(xdut.xcell.xnmb.ga)=0 v(xdut.xcell.xnmb.gb)=0 v(xdut.xcell.xpmb.ga)=0 v(xdut.xcell.xpmb.gb)=0
.ic v(xdut.xcell.xnoa.h)=0 v(xdut.xcell.xpoa.h)=0 v(xdut.xcell.xnob.h)=0 v(xdut.xcell.xpob.h)=0
.ic v(xdut.xcell.xclk.par)=0 v(xdut.xcell.xclk.ps)=0 v(xdut.xcell.xclk.pm)=0 v(xdut.xcell.xclk.pmb)=0

* RUN
* phi1 of the first clock rises near 8.059 us; the harness's first frame is of 1 clock, so
* done reports it in phi2 of the second clock, near 9.559 us. The record ends 60 ns after.
* The largest step is 5 ns: with 20 ns the operating point of a cold corner was lost on the
* supply ramp ('timestep too small' at iref, sf_cold).
.save v(phi1) v(phi2) v(dump) v(done) i(vop) i(von) v(xua) v(vdd) i(vdd) v(xdut.xcell.p1) v(xdut.xcell.p2)
.tran 2n 9620n 0 5n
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
let idd = -i(vdd)
let p1 = v(xdut.xcell.p1)
let p2 = v(xdut.xcell.p2)
wrdata record.txt phi1 phi2 dump done iop ion x supply idd p1 p2
rusage elapsed time traniter tranpoints
.endc
.end
