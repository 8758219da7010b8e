* quota_lvl: one level-shifter channel from vddl to vdd (hand-written)
.subckt quota_lvl vdd vddl vss in out
* INPUT COMPLEMENT
* core devices, since they see vddl alone; the load is one 2 um gate, about 6 fF
XIN inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XIP inb in vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* LATCH
* The input pair's gates swing to vddl alone, 1.08 V at the cold corners against a 0.66 V
* threshold (ss, -40 C). So the pair is wide and the cross-coupled PMOS narrow and long: at
* sf, -40 C, vdd 3.6 V and half supply on the drains a pair device sinks 82 uA and a PMOS
* gives 48 uA, and the channel alone (schematic, 30 fF load) still switches with vddl down
* to about 0.9 V. A longer PMOS slows the falling output, which waits for it (L 2 um: 2.0 ns
* against 1.2 ns at ss_cold, the same runs).
XN1 xb in vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XN2 x inb vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XP1 xb x vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XP2 x xb vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* HOLD LOW WITHOUT VDDL
* While vddl is below its range, off is high and XN3 holds x low, so xb high and out low.
* Without it the latch keeps whatever state the vdd ramp left, and both phases high at once
* make quota_clk ring. The detector draws current only while vddl is up: XDP, long and with
* its gate on vddl, passes 0.14 to 0.34 uA then (lvl bench, schematic, every corner and
* crossing). XDN at a short length puts the threshold near its own Vt. XN3 is wider than
* XP2 so that it wins before xb is decided.
XDP off vddl vdd vdd sg13_hv_pmos w=0.15u l=40u as=0.06p ad=0.06p ps=1.1u pd=1.1u
XDN off vddl vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XN3 x off vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
* XDP is far too slow to lift off on a fast vdd ramp, and as it turns on its channel charge
* pulls off down. On a 0.1 us ramp a 5 fF capacitor still let x reach 1.5 V (ff, 85 C, the
* channel alone, schematic), so this one is about 40 fF and off follows vdd from the start.
XDC vdd off vdd vdd sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u

* OUTPUT
* Taken from xb, so the inverter's wide PMOS gate pulls xb up with vdd on a ramp, towards
* the held state. out rises one gate after XN1 and falls after XP1, the slower edge.
* hv minimum inverter; the load is a few quota_clk gates and 20 fF of wire
XON out xb vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XOP out xb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
.ends quota_lvl
