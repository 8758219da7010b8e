quota-accumulator noise bench: input-referred noise per held sample (an estimate from .noise plus kT/C)
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise of a held sample is estimated, and labelled so. Every source that reaches a hold node
* or a summing node is counted from 1 kHz, below the 3.9 kHz of a 255-clock frame at 1 MHz,
* to 1 GHz.
* Memories. Each memory block is biased as it tracks, its reader or memory fed by a bench
* current equal to the held value (I_Q and 3 I_Q), so no hold node floats in the operating
* point (design review R8). Stage A tracks with A reading (diode closed) and B linked, and
* its hold node is the copy's gate gb. The .noise voltage of each hold node times the gm of
* a memory on it (from the AC response to the feeding current) is the noise n of one held
* sample.
* Summing-node sources. quota_core (the sources of its floating pairs) and quota_cmfb (its
* correction sources and sinks) inject current noise into the summing nodes, where it is an
* input current. The pairs' and diodes' own noise circulates in the branches and cancels in
* bottom minus top. The differential part is read with the branches and the servo's outputs
* on 0 V sources and weighted by the band of a held sample, |H(f)|^2. H is stage A's held
* differential current per unit input current, from an AC run of the core, the servo and
* stage A as they track, normalised at 1 kHz.
* Bias lines. vbn, vbp, vbnc, vbpc and vcm reach the core's and the servo's sources. They are
* quiet for every other figure and live for one copy of the summing-node fixture, and the
* difference is their share. Being common to both sides, they cancel in y at I_Q, and
* bias_cm_na_* gives what they leave in one side's held current.
* Counting rule, per level (I_Q, and 3 I_Q at full scale), with y = yA - yB:
*    in_rms^2 = 2 [2 (n_nmem^2 + n_pmem^2) + 3 (n_nout^2 + n_pout^2)] + core^2 + servo^2 + bias^2
* Stage A counts twice a side (its sample, and its copy's channel noise as stage B reads it
* through a pole like its own), stage B three times (its sample, its feedback sampled by
* stage A, its main copy sampled by the next cell), and the two sides add in power. The
* summing-node sources count once, with the correlation of the sides kept. Each term is
* printed as its share of in_rms (name_na_iq, name_na_fs), and in_rms_na is the larger level.
* kT/C of each hold node (gm times sqrt(kT/C), C from the node's admittance in hold) is
* printed beside. It is already inside the tracked noise.
* Also (design review R8): each hold node's .op voltage against a transient's 445 ns after
* its switch has opened, the same current still fed. hold_op_mv is the largest of the four.
.param vdd=3.3
.param level=1
.param iq={level*1.6667u}
* class AB: the high branch reaches 3 I_Q when the low one falls to I_Q/3
.param xs={(level-1)*4/3*1.6667u}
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

* QUIET BIAS LINES
* a noiseless 1 Mohm and 1 mF pass the DC level and keep the line's noise 136 dB down at 1 kHz
Rq1 vbn qvbn 1Meg noisy=0
Rq2 vbnc qvbnc 1Meg noisy=0
Rq3 vbp qvbp 1Meg noisy=0
Rq4 vbpc qvbpc 1Meg noisy=0
Rq5 vcm qvcm 1Meg noisy=0
Cq1 qvbn 0 1m
Cq2 qvbnc 0 1m
Cq3 qvbp 0 1m
Cq4 qvbpc 0 1m
Cq5 qvcm 0 1m

* SWITCH DRIVES
* On (as they track) in the operating point and the AC and .noise runs. With clk = 1 they
* open at 1 us in the order of quota_clk: switch, then its dummy, then the steering.
.param clk=0
Vsw sw 0 PULSE({vdd} {vdd*(1-clk)} 1u 5n 5n 10u 20u)
Vswb swb 0 PULSE(0 {vdd*clk} 1.002u 5n 5n 10u 20u)
Vswbp swbp 0 PULSE(0 {vdd*clk} 1u 5n 5n 10u 20u)
Vswp swp 0 PULSE({vdd} {vdd*(1-clk)} 1.002u 5n 5n 10u 20u)
Vswl swl 0 PULSE({vdd} {vdd*(1-clk)} 1.005u 5n 5n 10u 20u)
Vswlb swlb 0 PULSE(0 {vdd*clk} 1.005u 5n 5n 10u 20u)

* MEMORIES AS THEY TRACK
* stage A: A reads and B is linked (rna and roa high), copy to mid
Inm vdd rnm {iq} ac 1
XNM 0 rnm mid sw swb hi 0 hi 0 qvbnc quota_nmem
Ipm rpm 0 {iq} ac 1
XPM vdd rpm mid swp swbp hi 0 hi 0 qvbpc quota_pmem
* stage B: p1 and s high, summing node and vcm at mid
Ino vdd rno {iq} ac 1
XNO 0 rno mid mid mid sw swl swlb swlb 0 hi qvbnc quota_nout
Ipo rpo 0 {iq} ac 1
XPO vdd rpo mid mid mid swp swbp swl swlb swl 0 hi qvbpc quota_pout

* MEMORIES IN HOLD, FOR THE HOLD-NODE CAPACITANCE
* Each held gate takes its DC level from the tracking copy above through a noiseless
* 1 Gohm, and 1 V of AC at 1 MHz through 1 uF while the tracking copies' AC is off. The
* imaginary part of that source's current gives the node's capacitance.
Inmh vdd rnmh {iq}
XNMH 0 rnmh mid 0 hi hi 0 hi 0 qvbnc quota_nmem
Ipmh rpmh 0 {iq}
XPMH vdd rpmh mid 0 hi hi 0 hi 0 qvbpc quota_pmem
Inoh vdd rnoh {iq}
XNOH 0 rnoh mid mid mid 0 0 hi hi 0 hi qvbnc quota_nout
Ipoh rpoh 0 {iq}
XPOH vdd rpoh mid mid mid 0 hi 0 hi 0 0 hi qvbpc quota_pout
Rnmh xnm.gb xnmh.gb 1G noisy=0
Rpmh xpm.gb xpmh.gb 1G noisy=0
Rnoh xno.h xnoh.h 1G noisy=0
Rpoh xpo.h xpoh.h 1G noisy=0
Cnmh xnmh.gb knm 1u
Cpmh xpmh.gb kpm 1u
Cnoh xnoh.h kno 1u
Cpoh xpoh.h kpo 1u
Vknm knm 0 dc 0 ac 1
Vkpm kpm 0 dc 0 ac 1
Vkno kno 0 dc 0 ac 1
Vkpo kpo 0 dc 0 ac 1

* BAND OF A HELD SAMPLE
* core, servo and stage A as they track (A reads, B linked), copies into the levels of
* stage B's dummy readers, x = 1 A of AC (+x/2 into binp, -x/2 into binn)
XCB vdd 0 binp binn bta bba btb bbb qvbp qvbpc qvbn qvbnc quota_core
XFB vdd 0 binp binn binp binn qvcm qvbp qvbpc qvbn qvbnc quota_cmfb
XPBA vdd bta bua hi 0 hi 0 hi 0 qvbpc quota_pmem
XNBA 0 bba bla hi 0 hi 0 hi 0 qvbnc quota_nmem
XPBB vdd btb bub hi 0 hi 0 hi 0 qvbpc quota_pmem
XNBB 0 bbb blb hi 0 hi 0 hi 0 qvbnc quota_nmem
Vbua bua 0 0.9
Vbla vdd bla 0.9
Vbub bub 0 0.9
Vblb vdd blb 0.9
XWB1 binp 0 cparasitic c=20f
XWB2 binn 0 cparasitic c=20f
XWB3 bta 0 cparasitic c=10f
XWB4 bba 0 cparasitic c=10f
XWB5 btb 0 cparasitic c=10f
XWB6 bbb 0 cparasitic c=10f
* input sources: 1 Gohm and 100 fF, their own noise left out (it is not the cell's)
RBP binp 0 1G noisy=0
RBN binn 0 1G noisy=0
CBP binp 0 100f
CBN binn 0 100f
Ibp 0 binp dc {xs} ac 0.5
Ibn binn 0 dc {xs} ac 0.5

* SUMMING-NODE SOURCES, QUIET BIAS LINES
* Branches on 0 V sources at the readers' levels, servo outputs on 0 V sources. sya is the
* bottom less the top current of side A, sy is side A less side B, and sq is the servo's
* correction current, side A less side B.
XCS vdd 0 sinp sinn sta sba stb sbb qvbp qvbpc qvbn qvbnc quota_core
XFS vdd 0 sinp sinn sca scb qvcm qvbp qvbpc qvbn qvbnc quota_cmfb
Vsca sca sinp 0
Vscb scb sinn 0
Vsta sta 0 {vdd-0.9}
Vsba sba 0 0.9
Vstb stb 0 {vdd-0.9}
Vsbb sbb 0 0.9
XWS1 sinp 0 cparasitic c=20f
XWS2 sinn 0 cparasitic c=20f
XWS3 sta 0 cparasitic c=10f
XWS4 sba 0 cparasitic c=10f
XWS5 stb 0 cparasitic c=10f
XWS6 sbb 0 cparasitic c=10f
RSP sinp 0 1G noisy=0
RSN sinn 0 1G noisy=0
CSP sinp 0 100f
CSN sinn 0 100f
Isp 0 sinp {xs}
Isn sinn 0 {xs}
Hs1 s1 0 Vsba 1
Hs2 sya s1 Vsta 1
Hs3 s3 sya Vsbb -1
Hs4 sy s3 Vstb -1
Hq1 q1 0 Vsca 1
Hq2 sq q1 Vscb -1

* SUMMING-NODE SOURCES, LIVE BIAS LINES
XCL vdd 0 linp linn lta lba ltb lbb vbp vbpc vbn vbnc quota_core
XFL vdd 0 linp linn linp linn vcm vbp vbpc vbn vbnc quota_cmfb
Vlta lta 0 {vdd-0.9}
Vlba lba 0 0.9
Vltb ltb 0 {vdd-0.9}
Vlbb lbb 0 0.9
XWL1 linp 0 cparasitic c=20f
XWL2 linn 0 cparasitic c=20f
XWL3 lta 0 cparasitic c=10f
XWL4 lba 0 cparasitic c=10f
XWL5 ltb 0 cparasitic c=10f
XWL6 lbb 0 cparasitic c=10f
RLP linp 0 1G noisy=0
RLN linn 0 1G noisy=0
CLP linp 0 100f
CLN linn 0 100f
Ilp 0 linp {xs}
Iln linn 0 {xs}
Hl1 l1 0 Vlba 1
Hl2 lya l1 Vlta 1
Hl3 l3 lya Vlbb -1
Hl4 ly l3 Vltb -1

* the temperature, for kT/C
Btemp tk 0 V = temper + 273.15
Rtk tk 0 1

.control
set sqrnoise
* results are kept in ngspice variables, which outlive the plots that each analysis makes
foreach level 1 3
  alterparam level = $level
  reset
  delete all
  save v(xnm.gb) v(xpm.gb) v(xno.h) v(xpo.h) vbla#branch vbua#branch vblb#branch vbub#branch

  * gm seen from each tracking hold node at 1 kHz (the feeding source's 1 A of AC moves it
  * by 1/gm) and the band of a held sample
  ac dec 20 1k 1G
  let gnm = 1 / abs(v(xnm.gb)[0])
  let gpm = 1 / abs(v(xpm.gb)[0])
  let gno = 1 / abs(v(xno.h)[0])
  let gpo = 1 / abs(v(xpo.h)[0])
  let y = i(vbla) - i(vbua) - i(vblb) + i(vbub)
  let band = mag(y) ^ 2 / mag(y[0]) ^ 2
  set bandplot = $curplot
  set gnm$level = $&gnm
  set gpm$level = $&gpm
  set gno$level = $&gno
  set gpo$level = $&gpo
  delete all

  * hold nodes as they track
  noise v(xnm.gb) Inm dec 20 1k 1G
  set vnm$level = $&onoise_total
  noise v(xpm.gb) Ipm dec 20 1k 1G
  set vpm$level = $&onoise_total
  noise v(xno.h) Ino dec 20 1k 1G
  set vno$level = $&onoise_total
  noise v(xpo.h) Ipo dec 20 1k 1G
  set vpo$level = $&onoise_total

  * summing-node currents, weighted by the band (trapezoids on the log grid)
  foreach node sy sq ly sya lya
    noise v($node) Ibp dec 20 1k 1G
    setplot previous
    let weighted = onoise_spectrum * {$bandplot}.band
    let f = real(frequency)
    let last = length(f) - 1
    let before = length(f) - 2
    set last = "$&last"
    set before = "$&before"
    let area = (weighted[1,$last] + weighted[0,$before]) * (f[1,$last] - f[0,$before]) / 2
    let total = mean(area) * $last
    set $node$level = $&total
  end
end

setplot const
let nmem_na_iq = 2 * sqrt($vnm1) * $gnm1 * 1e9
let pmem_na_iq = 2 * sqrt($vpm1) * $gpm1 * 1e9
let nout_na_iq = sqrt(6 * $vno1) * $gno1 * 1e9
let pout_na_iq = sqrt(6 * $vpo1) * $gpo1 * 1e9
let servo_na_iq = sqrt($sq1) * 1e9
let core_na_iq = sqrt(($sy1 - $sq1 + abs($sy1 - $sq1)) / 2) * 1e9
let bias_na_iq = sqrt(($ly1 - $sy1 + abs($ly1 - $sy1)) / 2) * 1e9
let bias_cm_na_iq = sqrt(($lya1 - $sya1 + abs($lya1 - $sya1)) / 2) * 1e9
let nmem_na_fs = 2 * sqrt($vnm3) * $gnm3 * 1e9
let pmem_na_fs = 2 * sqrt($vpm3) * $gpm3 * 1e9
let nout_na_fs = sqrt(6 * $vno3) * $gno3 * 1e9
let pout_na_fs = sqrt(6 * $vpo3) * $gpo3 * 1e9
let servo_na_fs = sqrt($sq3) * 1e9
let core_na_fs = sqrt(($sy3 - $sq3 + abs($sy3 - $sq3)) / 2) * 1e9
let bias_na_fs = sqrt(($ly3 - $sy3 + abs($ly3 - $sy3)) / 2) * 1e9
let bias_cm_na_fs = sqrt(($lya3 - $sya3 + abs($lya3 - $sya3)) / 2) * 1e9
let in_rms_na_iq = sqrt(nmem_na_iq^2 + pmem_na_iq^2 + nout_na_iq^2 + pout_na_iq^2 + core_na_iq^2 + servo_na_iq^2 + bias_na_iq^2)
let in_rms_na_fs = sqrt(nmem_na_fs^2 + pmem_na_fs^2 + nout_na_fs^2 + pout_na_fs^2 + core_na_fs^2 + servo_na_fs^2 + bias_na_fs^2)
let in_rms_na = (in_rms_na_iq + in_rms_na_fs + abs(in_rms_na_iq - in_rms_na_fs)) / 2

* hold-node capacitance at I_Q
alterparam level = 1
reset
alter inm acmag = 0
alter ipm acmag = 0
alter ino acmag = 0
alter ipo acmag = 0
delete all
save vknm#branch vkpm#branch vkno#branch vkpo#branch
ac lin 1 1meg 1meg
let cnm = abs(imag(i(vknm))) / (2 * pi * 1e6)
let cpm = abs(imag(i(vkpm))) / (2 * pi * 1e6)
let cno = abs(imag(i(vkno))) / (2 * pi * 1e6)
let cpo = abs(imag(i(vkpo))) / (2 * pi * 1e6)
set cnm = $&cnm
set cpm = $&cpm
set cno = $&cno
set cpo = $&cpo

* R8: each hold node's .op voltage (switch closed, memory fed with I_Q) against the
* transient's 445 ns after the switch has opened, the same current still fed
alterparam clk = 1
reset
delete all
save v(xnm.gb) v(xpm.gb) v(xno.h) v(xpo.h) v(tk)
op
let kt = 1.380649e-23 * v(tk)
set kt = $&kt
let oa = v(xnm.gb)
let ob = v(xpm.gb)
let oc = v(xno.h)
let od = v(xpo.h)
set opplot = $curplot
tran 1n 1.5u
rusage traniter
meas tran ta find v(xnm.gb) at=1.45u
meas tran tb find v(xpm.gb) at=1.45u
meas tran tc find v(xno.h) at=1.45u
meas tran td find v(xpo.h) at=1.45u
let hold_op_nmem_mv = abs(ta - {$opplot}.oa) * 1e3
let hold_op_pmem_mv = abs(tb - {$opplot}.ob) * 1e3
let hold_op_nout_mv = abs(tc - {$opplot}.oc) * 1e3
let hold_op_pout_mv = abs(td - {$opplot}.od) * 1e3
let dh = vector(4)
let dh[0] = hold_op_nmem_mv
let dh[1] = hold_op_pmem_mv
let dh[2] = hold_op_nout_mv
let dh[3] = hold_op_pout_mv
let hold_op_mv = vecmax(dh)
print hold_op_mv hold_op_nmem_mv hold_op_pmem_mv hold_op_nout_mv hold_op_pout_mv

setplot const
let ktc_nmem_na = $gnm1 * sqrt($kt / $cnm) * 1e9
let ktc_pmem_na = $gpm1 * sqrt($kt / $cpm) * 1e9
let ktc_nout_na = $gno1 * sqrt($kt / $cno) * 1e9
let ktc_pout_na = $gpo1 * sqrt($kt / $cpo) * 1e9
let hold_c_nmem_ff = $cnm * 1e15
let hold_c_pmem_ff = $cpm * 1e15
let hold_c_nout_ff = $cno * 1e15
let hold_c_pout_ff = $cpo * 1e15
print in_rms_na in_rms_na_iq in_rms_na_fs
print nmem_na_iq pmem_na_iq nout_na_iq pout_na_iq core_na_iq servo_na_iq bias_na_iq bias_cm_na_iq
print nmem_na_fs pmem_na_fs nout_na_fs pout_na_fs core_na_fs servo_na_fs bias_na_fs bias_cm_na_fs
print ktc_nmem_na ktc_pmem_na ktc_nout_na ktc_pout_na
print hold_c_nmem_ff hold_c_pmem_ff hold_c_nout_ff hold_c_pout_ff
.endc
.end
