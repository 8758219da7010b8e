quota-accumulator noise bench: input-referred noise per held sample (an estimate from .noise plus kT/C)
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise of a held sample is estimated, and labelled so:
*  - each memory block is biased as it tracks (switch closed), its reader or memory fed by a
*    bench current equal to the held value, so no hold node floats in the operating point
*    (design review R8): at I_Q and at 3 I_Q (5 uA, the high side near full scale);
*  - .noise gives the noise voltage of each hold node, integrated from 1 kHz to 1 GHz (the
*    node's own pole limits it); times the gm of a copy on it, that is the noise current of a
*    held sample, n_h;
*  - each held current is read by the next memory, whose hold node filters the copy's own
*    channel noise with a pole like its own: that adds about n_h again, so each memory
*    counts twice, and stage B's main output copy once more;
*  - per held sample, y = yA - yB: on each side 2 (n_nmem^2 + n_pmem^2) + 3 (n_nout^2 +
*    n_pout^2), sides added in power;
*  - kT/C of each hold node (gm of the copy times sqrt(kT/C), C the gates on it) is printed
*    beside, for the reader of the estimate; it is already inside the tracked noise.
* Also (design review R8): each hold node's .op voltage against a transient's 445 ns after
* its switch has opened, the same current still fed: hold_op_mv, the largest of the four.
* Not in this estimate yet: the floating pairs' sources and the servo's correction sources,
* whose imbalance reaches the summing nodes (each about 1 nA by hand).
.include ../cells/quota_accu.spice
.include ../cells/quota_cell.spice
.param vdd=3.3
.param iq=1.6667u
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 5u
XBIAS vdd 0 iref vbn vbnc vbp vbpc vcm quota_bias
Vhi hi 0 {vdd}
Vmid mid 0 {vdd/2}
* switch drives: on (as they track) in the operating point and the .noise runs; with
* clk = 1 they open at 1 us in the order of quota_clk (switch, then its dummy, then the
* steering), for the hold-node comparison at the end (design review R8)
.param clk=0
Vsw sw 0 PULSE({vdd} {vdd*(1-clk)} 1u 5n 5n 10u 20u)
Vswb swb 0 PULSE(0 {vdd*clk} 1.002u 5n 5n 10u 20u)
Vswbp swbp 0 PULSE(0 {vdd*clk} 1u 5n 5n 10u 20u)
Vswp swp 0 PULSE({vdd} {vdd*(1-clk)} 1.002u 5n 5n 10u 20u)
Vswl swl 0 PULSE({vdd} {vdd*(1-clk)} 1.005u 5n 5n 10u 20u)
Vswlb swlb 0 PULSE(0 {vdd*clk} 1.005u 5n 5n 10u 20u)
* stage A, lower: switch closed (p2 high), reader fed with iq
Ira vdd ra {iq} ac 1
XNM 0 ra oa sw swb vbnc quota_nmem
Vma mid oa 0
* stage A, upper
Irb rb 0 {iq} ac 1
XPM vdd rb ob swp swbp vbpc quota_pmem
Vmb ob mid 0
* stage B, lower: tracking (p1 and s high), memory fed with iq; summing node and vcm at mid
Irc vdd inc {iq} ac 1
XNO 0 inc mid oc mid sw swl swlb swlb 0 hi vbnc quota_nout
Vmc mid oc 0
* stage B, upper
Ird ind 0 {iq} ac 1
XPO vdd ind mid od mid swp swbp swl swlb swl 0 hi vbpc quota_pout
Vmd od mid 0
* the temperature, for kT/C
Btemp tk 0 V = temper + 273.15
Rtk tk 0 1
.control
set sqrnoise
* results are kept in ngspice variables, which outlive the plots that each analysis makes
foreach level 1 3
  alterparam iq = $level*1.6667e-6
  reset
  op
  let cha = @n.xnm.xc1.nsg13_hv_nmos[cgg] + @n.xnm.xc2.nsg13_hv_nmos[cgg]
  let chb = @n.xpm.xc.nsg13_hv_pmos[cgg]
  let chc = @n.xno.xm.nsg13_hv_nmos[cgg] + @n.xno.xo.nsg13_hv_nmos[cgg] + @n.xno.xe.nsg13_hv_nmos[cgg]
  let chd = @n.xpo.xm.nsg13_hv_pmos[cgg] + @n.xpo.xo.nsg13_hv_pmos[cgg] + @n.xpo.xe.nsg13_hv_pmos[cgg]
  let tkv = v(tk)
  let qa = sqrt(1.380649e-23 * tkv / cha)
  let qb = sqrt(1.380649e-23 * tkv / chb)
  let qc = sqrt(1.380649e-23 * tkv / chc)
  let qd = sqrt(1.380649e-23 * tkv / chd)
  set qa = $&qa
  set qb = $&qb
  set qc = $&qc
  set qd = $&qd
  * each memory's transconductance seen from its hold node: the feeding source's
  * 1 A of AC moves the hold node by 1/gm at low frequency (a stacked pair included)
  ac lin 1 10 10
  let gma = 1 / abs(v(xnm.h))
  let gmb = 1 / abs(v(xpm.h))
  let gmc = 1 / abs(v(xno.h))
  let gmd = 1 / abs(v(xpo.h))
  let ka = gma * $qa * 1e9
  let kb = gmb * $qb * 1e9
  let kc = gmc * $qc * 1e9
  let kd = gmd * $qd * 1e9
  set ka$level = $&ka
  set kb$level = $&kb
  set kc$level = $&kc
  set kd$level = $&kd
  set gna$level = $&gma
  set gnb$level = $&gmb
  set gnc$level = $&gmc
  set gnd$level = $&gmd
  noise v(xnm.h) Ira dec 20 1k 1G
  set na$level = $&onoise_total
  noise v(xpm.h) Irb dec 20 1k 1G
  set nb$level = $&onoise_total
  noise v(xno.h) Irc dec 20 1k 1G
  set nc$level = $&onoise_total
  noise v(xpo.h) Ird dec 20 1k 1G
  set nd$level = $&onoise_total
end
setplot const
* per held sample: stage A's two copies once and stage B's memories twice, on each of two sides
let h1 = $na1 * $gna1^2 + $nb1 * $gnb1^2
let h3 = $na3 * $gna3^2 + $nb3 * $gnb3^2
let o1 = $nc1 * $gnc1^2 + $nd1 * $gnd1^2
let o3 = $nc3 * $gnc3^2 + $nd3 * $gnd3^2
let in_rms_na_iq = sqrt(2 * (2 * h1 + 3 * o1)) * 1e9
let in_rms_na_fs = sqrt(2 * (2 * h3 + 3 * o3)) * 1e9
let in_rms_na = max(in_rms_na_iq, in_rms_na_fs)
let nmem_na = sqrt($na1) * $gna1 * 1e9
let pmem_na = sqrt($nb1) * $gnb1 * 1e9
let nout_na = sqrt($nc1) * $gnc1 * 1e9
let pout_na = sqrt($nd1) * $gnd1 * 1e9
let ktc_nmem_na = $ka1
let ktc_pmem_na = $kb1
let ktc_nout_na = $kc1
let ktc_pout_na = $kd1
* R8: each hold node's .op voltage (switch closed, memory fed with I_Q) against the
* transient's 445 ns after the switch has opened, the same current still fed
alterparam iq = 1.6667e-6
alterparam clk = 1
reset
op
let oa = v(xnm.h)
let ob = v(xpm.h)
let oc = v(xno.h)
let od = v(xpo.h)
set oa = $&oa
set ob = $&ob
set oc = $&oc
set od = $&od
tran 1n 1.5u
meas tran ta find v(xnm.h) at=1.45u
meas tran tb find v(xpm.h) at=1.45u
meas tran tc find v(xno.h) at=1.45u
meas tran td find v(xpo.h) at=1.45u
let dh = vector(4)
let dh[0] = abs(ta - $oa) * 1e3
let dh[1] = abs(tb - $ob) * 1e3
let dh[2] = abs(tc - $oc) * 1e3
let dh[3] = abs(td - $od) * 1e3
let hold_op_mv = vecmax(dh)
let hold_op_nmem_mv = dh[0]
let hold_op_pmem_mv = dh[1]
let hold_op_nout_mv = dh[2]
let hold_op_pout_mv = dh[3]
print hold_op_mv hold_op_nmem_mv hold_op_pmem_mv hold_op_nout_mv hold_op_pout_mv
setplot const
print in_rms_na in_rms_na_iq in_rms_na_fs nmem_na pmem_na nout_na pout_na
print ktc_nmem_na ktc_pmem_na ktc_nout_na ktc_pout_na
.endc
.end
