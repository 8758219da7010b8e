quota-accumulator stability bench: the common-mode servo loop, opened at the servo's sense
* The loop around the summing nodes is built here from the cell's blocks, as in quota_cell,
* with the servo's sense pins (sp, sn) on their own nodes: 1 GH inductors close the loop for
* the operating point and a common-mode test signal enters through 1 F capacitors.
* Loop gain L = -v(returned common mode) / v(test); pm_deg = 180 + phase of L where |L| = 1.
* The cross-coupled core is inside this loop: its own common-mode feedback (gain near 1) is
* what the servo has to dominate.
* Switch states are held as at the end of phi2: stage A tracks (switches closed, readers in
* the core branches) and stage B's held currents reach the summing nodes through cascodes and
* switches. So that no hold node floats in the operating point (design review R8), stage B is
* biased as it tracks, each memory fed by a bench current equal to its held value, and its
* equal copy XE carries that current into the summing node as the memory does in phi2; stage
* A's copies go into sources at the voltages of the dummy readers that take them in phi2.
* At phi1 the loop differs only in that stage A's hold nodes are off the readers' gates
* (less capacitance on those internal nodes); that state is not run here.
* Not in this bench yet: the high-swing memory loops (reader or memory, cascode, gate from
* the cascode's drain), each tracking memory's own loop.
.include ../cells/quota_accu.spice
.include ../cells/quota_cell.spice
.param vdd=3.3
.param iq=1.6667u
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 5u
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcm quota_bias
Vhi hi 0 {vdd}
XCORE vdd 0 inp inn ta ba tb bb vbp vbpc vbn vbnc quota_core
XCMFB vdd 0 sp sn inp inn vcm vbp vbpc vbn vbnc quota_cmfb
* stage A tracking (p2 high); copies into the dummy readers' voltages
XPMA vdd ta ua hi 0 vbpc quota_pmem
XNMA 0 ba la hi 0 vbnc quota_nmem
XPMB vdd tb ub hi 0 vbpc quota_pmem
XNMB 0 bb lb hi 0 vbnc quota_nmem
Vua ua 0 0.9
Vla la 0 {vdd-0.9}
Vub ub 0 0.9
Vlb lb 0 {vdd-0.9}
* stage B: memories fed with I_Q, the equal copies XE into the summing nodes (p1 and s high, sb and sd at their phi1 levels)
Ina vdd ina {iq}
Ipa ipa 0 {iq}
Inb vdd inb {iq}
Ipb ipb 0 {iq}
XNOA 0 ina inp outp vcm hi hi 0 0 0 hi vbnc quota_nout
XPOA vdd ipa inp outp vcm hi 0 hi 0 hi 0 hi vbpc quota_pout
XNOB 0 inb inn outn vcm hi hi 0 0 0 hi vbnc quota_nout
XPOB vdd ipb inn outn vcm hi 0 hi 0 hi 0 hi vbpc quota_pout
* wire loads as in quota_cell
XW1 inp 0 cparasitic c=20f
XW2 inn 0 cparasitic c=20f
XW5 ta 0 cparasitic c=10f
XW6 ba 0 cparasitic c=10f
XW7 tb 0 cparasitic c=10f
XW8 bb 0 cparasitic c=10f
* sources with 1 Gohm and 100 fF beside them (no input current)
Rsp inp 0 1G
Rsn inn 0 1G
Csp inp 0 100f
Csn inn 0 100f
* outputs into a mid-supply source (the next cell's summing nodes)
Vop outp 0 {vdd/2}
Von outn 0 {vdd/2}
* the opened loop
Lbp inp sp 1G
Lbn inn sn 1G
Cbp sp tst 1
Cbn sn tst 1
Vtst tst 0 dc 0 ac 1
.control
set units=degrees
ac dec 20 1k 10G
let lg = -(v(inp) + v(inn)) / 2 / v(tst)
let lgdb = db(lg)
let lgph = cph(lg)
meas ac fc when lgdb=0
meas ac phc find lgph at=fc
let pm_deg = 180 + phc
let fc_mhz = fc / 1e6
let dc_db = lgdb[0]
print pm_deg fc_mhz dc_db
.endc
.end
