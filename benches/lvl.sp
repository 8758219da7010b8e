quota-accumulator level-shifter bench: three quota_lvl channels into quota_clk, vddl power-up and three clocks
.include ../cells/quota_lvl.spice
.include ../cells/quota_clk.spice
.param vdd=3.3 vddl=1.2
.param edge=0.35n
.param t0=8u
.param tm=62.5n

* SUPPLIES
* vdd first, in 0.1 us, with vddl at 0 until 4 us and up by 6 us (design review R27); the
* channels and quota_clk have sources of their own so that each current is read apart
Vdd vdd 0 PWL(0 0 0.1u {vdd})
Vddk vddk 0 PWL(0 0 0.1u {vdd})
Vddl vddl 0 PWL(0 0 4u 0 6u {vddl})

* SEQUENCER OUTPUTS
* Low through the power-up, then three clocks from t0 at 16 MHz master periods (tm): phi1
* high for periods 0 to 6, phi2 for 8 to 14, dump from period 1 of the first clock to period 1
* of the second. Written as PWL: with PULSE sources a run with a 20 ns TMAX stopped on
* 'timestep too small' at 10.5 us, the start of a pulse.
* Full-swing ramps of 0.35 ns: sg13g2_buf_1 into 23 fF gives 0.17 ns at typical 1.2 V, and
* about twice that slow and cold at 1.08 V.
Vphi1 in1 0 PWL(0 0
+ {t0} 0 {t0+edge} {vddl} {t0+7*tm} {vddl} {t0+7*tm+edge} 0
+ {t0+1u} 0 {t0+1u+edge} {vddl} {t0+1u+7*tm} {vddl} {t0+1u+7*tm+edge} 0
+ {t0+2u} 0 {t0+2u+edge} {vddl} {t0+2u+7*tm} {vddl} {t0+2u+7*tm+edge} 0)
Vphi2 in2 0 PWL(0 0
+ {t0+8*tm} 0 {t0+8*tm+edge} {vddl} {t0+8*tm+7*tm} {vddl} {t0+8*tm+7*tm+edge} 0
+ {t0+8*tm+1u} 0 {t0+8*tm+1u+edge} {vddl} {t0+8*tm+1u+7*tm} {vddl} {t0+8*tm+1u+7*tm+edge} 0
+ {t0+8*tm+2u} 0 {t0+8*tm+2u+edge} {vddl} {t0+8*tm+2u+7*tm} {vddl} {t0+8*tm+2u+7*tm+edge} 0)
Vdump in3 0 PWL(0 0 {t0+tm} 0 {t0+tm+edge} {vddl} {t0+1u+tm} {vddl} {t0+1u+tm+edge} 0)

* CHANNELS
XL1 vdd vddl 0 in1 phi1 quota_lvl
XL2 vdd vddl 0 in2 phi2 quota_lvl
XL3 vdd vddl 0 in3 dump quota_lvl
XW1 phi1 0 cparasitic c=20f
XW2 phi2 0 cparasitic c=20f
XW3 dump 0 cparasitic c=20f

* CLOCK BLOCK
* Each load is the cell's wire estimate (10 or 20 fF) plus the gates of the switches that the
* net drives on both sides, at about 5 fF/um2 of gate area.
XCLK vddk 0 phi1 phi2 dump p1 p1b sn snb sp spb sdn sdp p2 p2b p2d d db rna rnb roa rob quota_clk
XC1 p1 0 cparasitic c=25f
XC2 p1b 0 cparasitic c=23f
XC3 sn 0 cparasitic c=38f
XC4 snb 0 cparasitic c=39f
XC5 sp 0 cparasitic c=38f
XC6 spb 0 cparasitic c=38f
XC7 sdn 0 cparasitic c=19f
XC8 sdp 0 cparasitic c=19f
XC9 p2 0 cparasitic c=26f
XC10 p2b 0 cparasitic c=23f
XC11 p2d 0 cparasitic c=13f
XC12 d 0 cparasitic c=38f
XC13 db 0 cparasitic c=38f
XC14 rna 0 cparasitic c=68f
XC15 rnb 0 cparasitic c=68f
XC16 roa 0 cparasitic c=50f
XC17 rob 0 cparasitic c=50f

* THRESHOLD FIXTURE
* a fourth channel on a steady vdd, its input tied to its own vddl, swept in DC
Vdt vdt 0 {vdd}
Vlt vlt 0 0
XT vdt vlt 0 vlt ot quota_lvl
XWT ot 0 cparasitic c=20f

.save v(vdd) v(vddl) v(in1) v(in2) v(in3) v(phi1) v(phi2) v(dump) v(p1) v(p1b) v(p2) v(p2b) v(p2d)
.save i(vdd) i(vddk) v(vdt) v(xt.off) v(ot)
.control
* HOLD-LOW THRESHOLD
* hold_vddl_v: the detector's output crosses vdd/2; release_vddl_v: out follows a high input
dc Vlt 0 1.32 2m
let half = v(vdt)[0] / 2
meas dc hold when v(xt.off)=$&half fall=1
meas dc release when v(ot)=$&half rise=1
set hold = $&hold
set release = $&release

* POWER-UP AND CLOCKS
tran 0.5n 11u 0 10n
meas tran vddv find v(vdd) at=7u
meas tran vddlv find v(vddl) at=7u
let hv = vddv / 2
let hl = vddlv / 2

* delay of each channel and edge, 50 % to 50 %
meas tran r1 trig v(in1) val=$&hl rise=1 td=7u targ v(phi1) val=$&hv rise=1 td=7u
meas tran f1 trig v(in1) val=$&hl fall=1 td=7u targ v(phi1) val=$&hv fall=1 td=7u
meas tran r2 trig v(in2) val=$&hl rise=1 td=7u targ v(phi2) val=$&hv rise=1 td=7u
meas tran f2 trig v(in2) val=$&hl fall=1 td=7u targ v(phi2) val=$&hv fall=1 td=7u
meas tran r3 trig v(in3) val=$&hl rise=1 td=7u targ v(dump) val=$&hv rise=1 td=7u
meas tran f3 trig v(in3) val=$&hl fall=1 td=7u targ v(dump) val=$&hv fall=1 td=7u
define lesser(a, b) a * (a le b) + b * (a gt b)
define greater(a, b) a * (a ge b) + b * (a lt b)
let delay_ns = greater(greater(greater(r1, f1), greater(r2, f2)), greater(r3, f3)) * 1e9
let skew_ns = greater(greater(abs(r1 - f1), abs(r2 - f2)), abs(r3 - f3)) * 1e9

* non-overlap inside quota_clk: a phase's fall to the other's rise, each searched from a
* quarter clock before it. gap_drives_ns also takes p1b and p2b, on which the PMOS track
* switches run: the last of p1 and p1b to let go against the first of p2 and p2b to close.
meas tran ga1 trig v(p1) val=$&hv fall=1 td=8.25u targ v(p2) val=$&hv rise=1 td=8.25u
meas tran gb1 trig v(p1b) val=$&hv rise=1 td=8.25u targ v(p2) val=$&hv rise=1 td=8.25u
meas tran gc1 trig v(p1) val=$&hv fall=1 td=8.25u targ v(p2b) val=$&hv fall=1 td=8.25u
meas tran gd1 trig v(p1b) val=$&hv rise=1 td=8.25u targ v(p2b) val=$&hv fall=1 td=8.25u
meas tran ga2 trig v(p1) val=$&hv fall=1 td=9.25u targ v(p2) val=$&hv rise=1 td=9.25u
meas tran gb2 trig v(p1b) val=$&hv rise=1 td=9.25u targ v(p2) val=$&hv rise=1 td=9.25u
meas tran gc2 trig v(p1) val=$&hv fall=1 td=9.25u targ v(p2b) val=$&hv fall=1 td=9.25u
meas tran gd2 trig v(p1b) val=$&hv rise=1 td=9.25u targ v(p2b) val=$&hv fall=1 td=9.25u
meas tran ga3 trig v(p1) val=$&hv fall=1 td=10.25u targ v(p2) val=$&hv rise=1 td=10.25u
meas tran gb3 trig v(p1b) val=$&hv rise=1 td=10.25u targ v(p2) val=$&hv rise=1 td=10.25u
meas tran gc3 trig v(p1) val=$&hv fall=1 td=10.25u targ v(p2b) val=$&hv fall=1 td=10.25u
meas tran gd3 trig v(p1b) val=$&hv rise=1 td=10.25u targ v(p2b) val=$&hv fall=1 td=10.25u
meas tran ha1 trig v(p2) val=$&hv fall=1 td=8.75u targ v(p1) val=$&hv rise=1 td=8.75u
meas tran hb1 trig v(p2b) val=$&hv rise=1 td=8.75u targ v(p1) val=$&hv rise=1 td=8.75u
meas tran hc1 trig v(p2) val=$&hv fall=1 td=8.75u targ v(p1b) val=$&hv fall=1 td=8.75u
meas tran hd1 trig v(p2b) val=$&hv rise=1 td=8.75u targ v(p1b) val=$&hv fall=1 td=8.75u
meas tran ha2 trig v(p2) val=$&hv fall=1 td=9.75u targ v(p1) val=$&hv rise=1 td=9.75u
meas tran hb2 trig v(p2b) val=$&hv rise=1 td=9.75u targ v(p1) val=$&hv rise=1 td=9.75u
meas tran hc2 trig v(p2) val=$&hv fall=1 td=9.75u targ v(p1b) val=$&hv fall=1 td=9.75u
meas tran hd2 trig v(p2b) val=$&hv rise=1 td=9.75u targ v(p1b) val=$&hv fall=1 td=9.75u
let gap_ns = lesser(lesser(lesser(ga1, ga2), lesser(ga3, ha1)), ha2) * 1e9
let d1 = lesser(lesser(ga1, gb1), lesser(gc1, gd1))
let d2 = lesser(lesser(ga2, gb2), lesser(gc2, gd2))
let d3 = lesser(lesser(ga3, gb3), lesser(gc3, gd3))
let d4 = lesser(lesser(ha1, hb1), lesser(hc1, hd1))
let d5 = lesser(lesser(ha2, hb2), lesser(hc2, hd2))
let gap_drives_ns = lesser(lesser(lesser(d1, d2), lesser(d3, d4)), d5) * 1e9

* vddl below 0.5 V: outputs and supply current, with vddl at 0 and on its ramp
meas tran toff when v(vddl)=0.5 rise=1
meas tran o1 max v(phi1) from=0 to=$&toff
meas tran o2 max v(phi2) from=0 to=$&toff
meas tran o3 max v(dump) from=0 to=$&toff
let off_out_max_v = greater(greater(o1, o2), o3)
meas tran il0 avg i(vdd) from=2u to=4u
meas tran ik0 avg i(vddk) from=2u to=4u
meas tran il1 avg i(vdd) from=4u to=$&toff
meas tran ik1 avg i(vddk) from=4u to=$&toff
let off_idd_ua = greater(-(il0 + ik0), -(il1 + ik1)) * 1e6
* static current a channel, vddl at 0 and up, inputs low
let idd_off_ua = -il0 / 3 * 1e6
meas tran il2 avg i(vdd) from=6.5u to=7.5u
let idd_on_ua = -il2 / 3 * 1e6

let hold_vddl_v = $hold
let release_vddl_v = $release
print delay_ns skew_ns gap_ns gap_drives_ns
print off_out_max_v off_idd_ua idd_off_ua idd_on_ua hold_vddl_v release_vddl_v
rusage elapsed time traniter tranpoints
.endc
.end
