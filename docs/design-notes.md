# Design notes: failures met, with cause and fix

Each entry names the run that showed it (bench, corner, schematic unless stated).

## 1. Reference diode not on vbn (quota_bias)
Seen: step bench at tt, first run: "singular matrix at xnxt.vbn", no operating point.
Cause: the reference diode's gate and drain were the pin iref, and vbn, a separate port, was
tied to nothing inside the block.
Fix: the diode's gate reaches vbn through a short rppd strip (no DC current flows in it).

## 2. Operating point with floating hold nodes
Seen: step bench at tt: gmin and source stepping failed, then "Transient op failed, timestep
too small". While both phases are low at t = 0 no hold node has a DC path.
Fix: the transient benches start the hold nodes near their quiescent values with `.ic`
(the first dump sets the state that is measured). The .noise and .ac benches bias every
memory as it tracks, fed by a bench current equal to the held value, so no hold node floats
(design review R8). A first stability bench that held the switches of a whole cell found
a latched operating point (summing nodes at 0.1 V) once the floating gates were given a
shunt; it was replaced by the tracking fixture of benches/stability.sp.

## 3. vcm pulled by the spare output stages (quota_bias)
Seen: step bench at tt: vcm rose from 1.65 V to 1.95 V in every dump phi2 and to 1.79 V in
every phi2; the summing nodes followed through the servo, and the increments grew to 8.5 %.
Cause: the class-AB core's top and bottom quiescent currents differ by a common-mode delta
(the core pairs and the floating diodes run at different drain voltages, L = 1 um); the
integrator holds that delta in stage B, and the spare copies (phi2) and the dumped feedback
deliver 2 to 4 delta into vcm, a 275 kohm divider.
Fix: vcm is buffered by a class-AB follower made like the core (floating diode pair on the
divider, 4x follower pair), a few kohm and no current limit but the devices'.

## 4. Feedback released before stage A held (quota_nout, quota_pout, quota_clk)
Seen: step bench at tt, after fix 3: increments rising from 1.000 to 1.10 uA (gain above 1,
growing with y).
Cause: the feedback switches were driven by phi2 like stage A's track switches, but they sit
at the summing-node voltage (1.65 V, with body effect) and turn off earlier on the falling
edge than stage A's NMOS switch at 0.85 V: stage A saw its feedback leave while still tracking.
Fix: the feedback is steered by not-phi1, so it stays through the gap after phi2 and stage A
holds with nothing moving; stage B's input and feedback steering use late copies of phi1
(p1l, p1lb, long-channel inverters) that move after stage B's own track switches have opened.

## 5. Memories too close to triode at the high side (quota_bias)
Seen: step bench at tt, device currents: stage A's NMOS copy carried 0.67 % more than its
reader at 3 uA (reader and copy at 0.26 V drain voltage).
Cause: vbnc and vbpc left the memories about 0.26 V of drain voltage, near Vdsat at 2 to 3
I_Q, where the small difference of the two cascodes' sources matters.
Fix: vbnc and vbpc moved for about 0.4 V (increments then within 1.9 %, gain 0.06 %).

## 6. Common-mode servo at 44 degrees (quota_cmfb)
Seen: stability bench at tt: 44.4 degrees at 3 MHz.
Cause: the sense pair (W4 L2, weak inversion) put the crossover on the pole of the mirror
node y, which carries three W10 L5 PMOS gates.
Fix: a long, narrow sense pair (W1 L8): crossover 1.3 MHz, 75 degrees at tt.

## 7. Start-up record with invisible first clocks (benches/make_benches.py)
Seen: startup bench at tt: "phases out of order": with the clocks scaled by the ramping
supply, the first clocks stayed below half the final level.
Fix: the clocks run at full level from t = 0, as from a clock generator whose supply is up
(they reach only inverter gates in quota_clk).
