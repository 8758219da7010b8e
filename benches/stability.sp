quota-accumulator stability bench: every continuous loop of the cell, in each phase, at I_Q and at full scale
* Two fixtures hold the switch states of a phase, built from the cell's blocks as in quota_cell.
* In phi2 stage A tracks (A reads with its diode closed, B linked) and its copies go to stage
* B's dummy readers, while stage B holds and feeds back into the summing nodes. In phi1 stage
* A holds (link open) and its copies feed stage B, which tracks (its memories are diodes),
* while the spare copies XE feed the summing nodes.
* No held gate floats in the operating point (design review R8). Each takes its level through
* an inductor from a replica of its block that tracks a bench current equal to the held
* value: I_Q at level 1, and at level 3 (full scale, y = 8/3 I_Q a side) 3 I_Q on the high
* half and I_Q/3 on the low half, as in the cell.
* The common-mode servo loop is opened at the servo's sense pins with 1 GH, and a common-mode
* test signal enters through 1 F. Loop gain L = -v(returned common mode) / v(test), margin
* 180 + phase of L where |L| = 1. The cross-coupled core is inside this loop.
* The high-swing memory loops (a reader or memory, its cascode, the gate taken from the
* cascode's drain, closed through the diode switch or the track switch) close inside their
* cells, so none can be opened from outside, and a break at the memory's gate would still
* couple the test signal through its Cgd into the cascode's source, inside the loop. Their
* loop gain T is taken from the matched copy on the same gate (stage A's copy, stage B's main
* copy XO), which repeats the memory's forward path: a current injected at the loop's drain
* node gives the copy H = T / (1 + T) of it, so T = H / (1 - H). As a check, the same
* injection as a step of I_Q/50 in a transient gives each hold node's overshoot. os_*_pct is
* the largest over sides and levels, and os_pct the largest of all.
* pm_deg is the least margin of all loops, sides and levels, and fc_*_mhz the crossover of
* each loop's least margin.
.param vdd=3.3
.param level=1
.param iq=1.6667u
.param ihi={level*iq}
.param ilo={iq/level}
.param di={iq/50}
* loop breaks and links: 1 GH and 1 F for the AC runs. The transient closes the loops, since
* 1 GH or 1 F on its first timesteps stops it.
.param lbrk=1G
.param cbrk=1
.param acl=1
.param acm=0
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 5u
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcm quota_bias
XW1 vbn 0 cparasitic c=20f
XW2 vbnc 0 cparasitic c=20f
XW3 vbp 0 cparasitic c=20f
XW4 vbpc 0 cparasitic c=20f
XW5 vcm 0 cparasitic c=20f
Vhi hi 0 {vdd}
Vmid mid 0 {vdd/2}
Vop outp 0 {vdd/2}
Von outn 0 {vdd/2}

* REPLICAS FOR THE HELD GATES
Irnmh vdd rnmh {ihi}
XRNMH 0 rnmh mid hi 0 hi 0 hi 0 vbnc quota_nmem
Irnml vdd rnml {ilo}
XRNML 0 rnml mid hi 0 hi 0 hi 0 vbnc quota_nmem
Irpmh rpmh 0 {ihi}
XRPMH vdd rpmh mid hi 0 hi 0 hi 0 vbpc quota_pmem
Irpml rpml 0 {ilo}
XRPML vdd rpml mid hi 0 hi 0 hi 0 vbpc quota_pmem
Irnoh vdd rnoh {ihi}
XRNOH 0 rnoh mid mid mid hi hi 0 0 0 hi vbnc quota_nout
Irnol vdd rnol {ilo}
XRNOL 0 rnol mid mid mid hi hi 0 0 0 hi vbnc quota_nout
Irpoh rpoh 0 {ihi}
XRPOH vdd rpoh mid mid mid hi 0 hi 0 hi 0 hi vbpc quota_pout
Irpol rpol 0 {ilo}
XRPOL vdd rpol mid mid mid hi 0 hi 0 hi 0 hi vbpc quota_pout

* PHI2
XCA vdd 0 ainp ainn ata aba atb abb vbp vbpc vbn vbnc quota_core
XFA vdd 0 asp asn ainp ainn vcm vbp vbpc vbn vbnc quota_cmfb
* stage A tracking: p2, rna and roa high
XPMA vdd ata aua hi 0 hi 0 hi 0 vbpc quota_pmem
XNMA 0 aba ala hi 0 hi 0 hi 0 vbnc quota_nmem
XPMB vdd atb aub hi 0 hi 0 hi 0 vbpc quota_pmem
XNMB 0 abb alb hi 0 hi 0 hi 0 vbnc quota_nmem
* copies' currents, into stage B's dummy readers
Vxpma aua aqa 0
Vxnma ala aka 0
Vxpmb aub aqb 0
Vxnmb alb akb 0
* stage B holding: p1 and s low, sb, sd and db high (NMOS), p1b and sb high, s and sd low (PMOS)
XHNOA 0 aqa ainp outp vcm 0 0 hi hi 0 hi vbnc quota_nout
XHPOA vdd aka ainp outp vcm 0 hi 0 hi 0 0 hi vbpc quota_pout
XHNOB 0 aqb ainn outn vcm 0 0 hi hi 0 hi vbnc quota_nout
XHPOB vdd akb ainn outn vcm 0 hi 0 hi 0 0 hi vbpc quota_pout
LHNOA xrnol.h xhnoa.h {lbrk}
LHPOA xrpoh.h xhpoa.h {lbrk}
LHNOB xrnoh.h xhnob.h {lbrk}
LHPOB xrpol.h xhpob.h {lbrk}
* wire loads as in quota_cell, sources of 1 Gohm and 100 fF
XWA1 ainp 0 cparasitic c=20f
XWA2 ainn 0 cparasitic c=20f
XWA3 ata 0 cparasitic c=10f
XWA4 aba 0 cparasitic c=10f
XWA5 atb 0 cparasitic c=10f
XWA6 abb 0 cparasitic c=10f
XWA7 aua 0 cparasitic c=10f
XWA8 ala 0 cparasitic c=10f
XWA9 aub 0 cparasitic c=10f
XWA10 alb 0 cparasitic c=10f
RAP ainp 0 1G
RAN ainn 0 1G
CAP ainp 0 100f
CAN ainn 0 100f
* common-mode loop opened at the sense pins
LAP ainp asp {lbrk}
LAN ainn asn {lbrk}
CTAP asp at {cbrk}
CTAN asn at {cbrk}
VAT at 0 dc 0 ac {acl}
* injections at the readers' drain nodes, each raising its gate
IJNMA 0 aba dc 0 ac {acm} pulse(0 {di} 100n 1n 1n 10u 20u)
IJPMA 0 ata dc 0 ac {acm} pulse(0 {di} 100n 1n 1n 10u 20u)
IJNMB 0 abb dc 0 ac {acm} pulse(0 {di} 100n 1n 1n 10u 20u)
IJPMB 0 atb dc 0 ac {acm} pulse(0 {di} 100n 1n 1n 10u 20u)

* PHI1
XCB vdd 0 binp binn bta bba btb bbb vbp vbpc vbn vbnc quota_core
XFB vdd 0 bsp bsn binp binn vcm vbp vbpc vbn vbnc quota_cmfb
* stage A holding: p2 low, p2d and p2b high, A still reading
XHPMA vdd bta bua 0 hi hi 0 hi 0 vbpc quota_pmem
XHNMA 0 bba bla 0 hi hi 0 hi 0 vbnc quota_nmem
XHPMB vdd btb bub 0 hi hi 0 hi 0 vbpc quota_pmem
XHNMB 0 bbb blb 0 hi hi 0 hi 0 vbnc quota_nmem
LHPMA xrpml.gb xhpma.gb {lbrk}
LHNMA xrnmh.gb xhnma.gb {lbrk}
LHPMB xrpmh.gb xhpmb.gb {lbrk}
LHNMB xrnml.gb xhnmb.gb {lbrk}
* stage B tracking: p1 and s high (NMOS), p1b and sb low (PMOS), main copies to 0 V sources
XNOA 0 bua binp bona vcm hi hi 0 0 0 hi vbnc quota_nout
XPOA vdd bla binp bopa vcm hi 0 hi 0 hi 0 hi vbpc quota_pout
XNOB 0 bub binn bonb vcm hi hi 0 0 0 hi vbnc quota_nout
XPOB vdd blb binn bopb vcm hi 0 hi 0 hi 0 hi vbpc quota_pout
Vxnoa bona 0 {vdd/2}
Vxpoa bopa 0 {vdd/2}
Vxnob bonb 0 {vdd/2}
Vxpob bopb 0 {vdd/2}
XWB1 binp 0 cparasitic c=20f
XWB2 binn 0 cparasitic c=20f
XWB3 bta 0 cparasitic c=10f
XWB4 bba 0 cparasitic c=10f
XWB5 btb 0 cparasitic c=10f
XWB6 bbb 0 cparasitic c=10f
XWB7 bua 0 cparasitic c=10f
XWB8 bla 0 cparasitic c=10f
XWB9 bub 0 cparasitic c=10f
XWB10 blb 0 cparasitic c=10f
RBP binp 0 1G
RBN binn 0 1G
CBP binp 0 100f
CBN binn 0 100f
LBP binp bsp {lbrk}
LBN binn bsn {lbrk}
CTBP bsp bt {cbrk}
CTBN bsn bt {cbrk}
VBT bt 0 dc 0 ac {acl}
IJNOA 0 bua dc 0 ac {acm} pulse(0 {di} 100n 1n 1n 10u 20u)
IJPOA 0 bla dc 0 ac {acm} pulse(0 {di} 100n 1n 1n 10u 20u)
IJNOB 0 bub dc 0 ac {acm} pulse(0 {di} 100n 1n 1n 10u 20u)
IJPOB 0 blb dc 0 ac {acm} pulse(0 {di} 100n 1n 1n 10u 20u)

.control
set units=degrees
* results are kept in ngspice variables, which outlive the plots that each analysis makes
foreach level 1 3
  alterparam level = $level
  alterparam lbrk = 1G
  alterparam cbrk = 1
  alterparam acl = 1
  alterparam acm = 0
  reset

  * common-mode loop in each phase
  delete all
  save v(ainp) v(ainn) v(binp) v(binn)
  ac dec 20 1k 10G
  let loop2 = -(v(ainp) + v(ainn)) / 2
  let loop1 = -(v(binp) + v(binn)) / 2
  foreach phi 1 2
    let gain = db(loop$phi)
    let phase = cph(loop$phi)
    meas ac fc when gain=0
    meas ac pc find phase at=fc
    let pm = 180 + pc - 360 * floor((360 + pc) / 360)
    let fmhz = fc / 1e6
    let dc = gain[0]
    set pm_cm$phi$level = $&pm
    set fc_cm$phi$level = $&fmhz
    set dc_cm$phi$level = $&dc
  end

  * memory loops: the injected current's share in the matched copy
  alterparam acl = 0
  alterparam acm = 1
  reset
  delete all
  save vxnma#branch vxpma#branch vxnmb#branch vxpmb#branch vxnoa#branch vxpoa#branch vxnob#branch vxpob#branch
  ac dec 20 1k 10G
  foreach loop nma pma nmb pmb noa poa nob pob
    * the copy's gain error sets the sign of T near DC, so the margin is taken modulo 360
    let share = -i(vx$loop)
    let return = share / (1 - share)
    let gain = db(return)
    let phase = cph(return)
    meas ac fc when gain=0
    meas ac pc find phase at=fc
    let pm = 180 + pc - 360 * floor((360 + pc) / 360)
    let fmhz = fc / 1e6
    set pm_$loop$level = $&pm
    set fc_$loop$level = $&fmhz
  end

  * the same injection as a step
  alterparam lbrk = 1p
  alterparam cbrk = 1a
  reset
  delete all
  save v(xnma.gb) v(xpma.gb) v(xnmb.gb) v(xpmb.gb) v(xnoa.h) v(xpoa.h) v(xnob.h) v(xpob.h)
  tran 1n 1.2u 0 1n
  rusage traniter
  foreach loop nma pma nmb pmb
    meas tran before find v(x{$loop}.gb) at=99n
    meas tran after find v(x{$loop}.gb) at=1.2u
    meas tran peak max v(x{$loop}.gb) from=100n to=1.2u
    let os = (peak - after) / (after - before) * 100
    set os_$loop$level = $&os
  end
  foreach loop noa poa nob pob
    meas tran before find v(x{$loop}.h) at=99n
    meas tran after find v(x{$loop}.h) at=1.2u
    meas tran peak max v(x{$loop}.h) from=100n to=1.2u
    let os = (peak - after) / (after - before) * 100
    set os_$loop$level = $&os
  end
end

* least margin of each loop over sides and levels, the crossover of that case, and the
* largest overshoot
setplot const
define lesser(a, b) a * (a le b) + b * (a gt b)
define greater(a, b) a * (a ge b) + b * (a lt b)
define pick(a, b, fa, fb) fa * (a le b) + fb * (a gt b)
let pm_cm_phi2_deg = lesser($pm_cm21, $pm_cm23)
let fc_cm_phi2_mhz = pick($pm_cm21, $pm_cm23, $fc_cm21, $fc_cm23)
let pm_cm_phi1_deg = lesser($pm_cm11, $pm_cm13)
let fc_cm_phi1_mhz = pick($pm_cm11, $pm_cm13, $fc_cm11, $fc_cm13)
let dc_cm_phi2_db = lesser($dc_cm21, $dc_cm23)
let dc_cm_phi1_db = lesser($dc_cm11, $dc_cm13)
let side1 = lesser($pm_nma1, $pm_nmb1)
let side3 = lesser($pm_nma3, $pm_nmb3)
let pm_nmem_deg = lesser(side1, side3)
let fc_nmem_mhz = pick(side1, side3, pick($pm_nma1, $pm_nmb1, $fc_nma1, $fc_nmb1), pick($pm_nma3, $pm_nmb3, $fc_nma3, $fc_nmb3))
let side1 = lesser($pm_pma1, $pm_pmb1)
let side3 = lesser($pm_pma3, $pm_pmb3)
let pm_pmem_deg = lesser(side1, side3)
let fc_pmem_mhz = pick(side1, side3, pick($pm_pma1, $pm_pmb1, $fc_pma1, $fc_pmb1), pick($pm_pma3, $pm_pmb3, $fc_pma3, $fc_pmb3))
let side1 = lesser($pm_noa1, $pm_nob1)
let side3 = lesser($pm_noa3, $pm_nob3)
let pm_nout_deg = lesser(side1, side3)
let fc_nout_mhz = pick(side1, side3, pick($pm_noa1, $pm_nob1, $fc_noa1, $fc_nob1), pick($pm_noa3, $pm_nob3, $fc_noa3, $fc_nob3))
let side1 = lesser($pm_poa1, $pm_pob1)
let side3 = lesser($pm_poa3, $pm_pob3)
let pm_pout_deg = lesser(side1, side3)
let fc_pout_mhz = pick(side1, side3, pick($pm_poa1, $pm_pob1, $fc_poa1, $fc_pob1), pick($pm_poa3, $pm_pob3, $fc_poa3, $fc_pob3))
let pm_memories_deg = lesser(lesser(pm_nmem_deg, pm_pmem_deg), lesser(pm_nout_deg, pm_pout_deg))
let pm_deg = lesser(lesser(pm_cm_phi2_deg, pm_cm_phi1_deg), pm_memories_deg)
let os_nmem_pct = greater(greater($os_nma1, $os_nmb1), greater($os_nma3, $os_nmb3))
let os_pmem_pct = greater(greater($os_pma1, $os_pmb1), greater($os_pma3, $os_pmb3))
let os_nout_pct = greater(greater($os_noa1, $os_nob1), greater($os_noa3, $os_nob3))
let os_pout_pct = greater(greater($os_poa1, $os_pob1), greater($os_poa3, $os_pob3))
print pm_deg pm_cm_phi2_deg pm_cm_phi1_deg pm_memories_deg pm_nmem_deg pm_pmem_deg pm_nout_deg pm_pout_deg
print fc_cm_phi2_mhz fc_cm_phi1_mhz fc_nmem_mhz fc_pmem_mhz fc_nout_mhz fc_pout_mhz dc_cm_phi2_db dc_cm_phi1_db
let os_pct = greater(greater(os_nmem_pct, os_pmem_pct), greater(os_nout_pct, os_pout_pct))
print os_pct os_nmem_pct os_pmem_pct os_nout_pct os_pout_pct
.endc
.end
