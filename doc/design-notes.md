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
(Note 13 replaced p1l and p1lb by one ordered set of drives for each switch type.)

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
Fix: a long, narrow sense pair (W1 L8): crossover 1.3 MHz, 75 degrees at tt. (Note 10 moved
it back to W4 L2 once the correction current had been halved.)

## 7. Start-up record with invisible first clocks (benches/make_benches.py)
Seen: startup bench at tt: "phases out of order": with the clocks scaled by the ramping
supply, the first clocks stayed below half the final level.
Fix: the clocks run at full level from t = 0, as from a clock generator whose supply is up
(they reach only inverter gates in quota_clk).

## 8. No operating point at ss_cold (signoff configuration)
Seen: first whole `signoff run`: every transient bench at ss_cold ended in NaN node
voltages; gmin and source stepping failed, as at tt before the `.ic` lines, but the
transient fallback failed too.
Cause: at -40 C the hold nodes, loose while both phases are low, leave the Newton iteration
without a usable path. Fix: `rshunt=1e12` in the configuration's ngspice options (1 pS from
every node to ground). It draws 1 to 2 pA from a hold node of 0.2 to 0.5 pF, a few uV a
clock, about 0.2 nA a clock on y, against the leak limit of 8 nA a clock.

## 9. Leak: the loop gain set by the memories' charge injection (three attempts)
Seen: leak bench, tt, schematic, run by run:
1. 1.20 uA, y growing by 19 nA a clock at 8 uA (loop gain 1 + 2.4e-3): stage A's NMOS copy
   carried 0.24 % more than its reader at 4 uA, both close to triode. Fix: note 5's drain
   voltages, then deeper (0.45 V) with longer cascodes (N L3, P L2). Result: 1.16 uA, but
   now y fell by 25 nA a clock (1 - 3.2e-3).
2. Device currents clock by clock showed the loss in the holds: the NMOS switches opened
   after their dummies (p2b, one inverter) had already turned on, so those dummies took
   back nothing, while the PMOS ones did; the error grows with y because the high half of
   the class-AB pair has the larger gm. Fix: NMOS dummies on later drives (p2d, p1lb).
   Result: 0.75 uA (-2e-3 a clock).
3. The dummy size sets that slope: with every dummy at W 0.60 the loop gained 3 % a clock,
   at 0.30 it lost 0.2 %. Fix: dummies at W 0.32 (0.34 for the stage-A NMOS memory after
   note 11). Result: 0.075 uA at tt, 0.21 uA at ff_hot; with note 11, 0.31 uA at the worst
   corner (sf_cold) in the run that README.md names.
4. The steering order of note 13 moved the balance again: the increments grew with y (loop
   gain about 1 + 5e-4 at tt, step bench). Stage B's NMOS dummy (quota_nout) at W 0.28,
   0.30 and 0.32 gave falling, nearly flat and rising increments; the PMOS one at 0.30 was
   worse. Fix: quota_nout's dummy at W 0.30. Result (the run README.md names, schematic):
   0.184 uA at tt, 0.141 (fs_cold) to 0.366 uA (sf_cold) over the five corners.
The balance rests on the four memory types together, so it moves when a hold node's
capacitance moves (note 12), and will move again with the layout's wiring: the extracted
re-simulation has to confirm it.

## 10. Summing-node common mode 55 to 69 mV off vcm (quota_cmfb)
Seen: whole run at commit ae6b438: startup_state 0 at every corner; the increment was right,
but the summing nodes sat 55 to 69 mV above vcm at the end of the record.
Cause: halving the servo's correction current (for offset) left a DC loop gain of 9 dB
against a common-mode conductance of a few uS on the summing nodes.
Fix: sense pair W4 L2 again: 18 dB, crossover 1.5 MHz, 75 to 78 degrees; 24 mV at tt.

## 11. Offset 111 nA against 100 nA (quota_nmem; three attempts)
Seen: offset bench, tt, 30 fixed-seed samples, schematic:
1. sigma 38.5 nA (first cut): stage A's pairs (about 29 nA by hand) plus the floating
   pairs' and the servo's sources (about 17 nA each, all at I_Q).
2. Those sources to I_Q/4 (floating diodes W4 L1 and W16 L1 against the core's W16 L1 and
   W64 L1): sigma 30.8 nA, then 35.7 nA (mean 3.9) with the dummies of note 9: 111 nA.
3. Stage A's NMOS reader and copy as two W5 L10 units in series (L 20 in effect; the
   model stops at L 10): sigma 26 nA, mean +- 3 sigma from -78.6 to 77.6 nA: met.

## 12. A P stage-A memory at L 10 undid the injection balance (not kept)
Seen: step bench, tt, schematic, with quota_pmem's reader and copy at W10 L10 (for less
mismatch): the increments fell by 0.2 % a clock per uA of y again, and the summing-node
common-mode spikes grew to 620 mV.
Cause: the larger hold node takes less of the PMOS switch's charge, which had balanced the
NMOS memories' residue. Kept at W10 L5.

## 13. Summing-node common-mode spikes (met after three fixes)
Seen: step bench, every corner, in the first whole runs: 129 to 889 mV against the own row's
50 mV. The step bench's only dump is the first clock, which starts from the `.ic` values, so
the row now reads the gain bench's second dump (clock 9) and the clock after it, a dump of a
running cell; the first attempt below was judged there too. Each attempt was run with
debug decks (a 0 V source on each block's summing-node port) and the gain bench at tt,
schematic, then the whole configuration:
1. Steering order. Stage B's steering pairs were driven by one complementary pair (p1l,
   p1lb), so one switch type always made before it broke and the other broke before it
   made. At the end of phi1 the input switch, the feedback switch and the dummy reader's
   switch were all on for a moment: stage A's copy node and the dummy reader's gate (W5
   L10, about 230 fF, idle at 0.49 V in phi1) were joined to the summing node, which took
   about 98 fC from the NMOS side and gave 49 fC from the PMOS side: -240 mV a clock. At
   the start of phi1 the track switch closed while the feedback switch still joined the
   memory to the summing node. Fix: quota_clk gives each switch type its own drives in a
   fixed order about 2 ns apart (track switch open, feedback and spare copy on, input and
   spare copy off, dummy reader on; the reverse at the start of phi1), so the feedback
   and spare copy make before they break, the dummy reader is never joined to a summing
   node, and no memory drain is left open while it carries current. Result: 60 mV at tt,
   of which 20 to 39 mV was the static error of item 3, the rest a 2 ns spike at the end
   of the dump clock's phi1.
2. The spike was vcm itself, not the summing nodes: while dumping, the steering joins
   memory drains about 0.5 V away from vcm to it, and the N and P charges (about 10 fC
   each) arrive 2 ns apart against the vcm follower's few kohm: -46 and +31 mV on vcm.
   Fix: 4 pF of NMOS gate capacitance on vcm (quota_bias). Result, gain bench, schematic:
   46.8 mV (tt), 50.8 (ff_hot), 36.5 (fs_cold), 34.0 (sf_cold), 34.9 mV (ss_cold).
3. What was left is the servo's static error, 17 to 36 mV at tt and growing with the size
   of y (an even-order common-mode current of the class-AB stages, about 100 nA at rest,
   against the servo's 4 uS), plus the common-mode transient of stage B's full step in the
   clock after a dump, when y moves from the whole sum to the dumped input at once.
   Fix: the servo's correction current from I_Q/4 to I_Q/2 with its devices widened at the
   same current densities (quota_cmfb): 24 dB of DC loop gain against 18, crossover 2.8
   MHz, 57 degrees at tt. Result at tt: static error 9 to 18 mV, 40.1 mV through the dump
   (the peak is the step's transient, 70 ns after phi1 starts). Over the five corners
   (the run README.md names, schematic): 21.9 (ss_cold) to 40.1 mV (tt); phase margin
   55.9 (ff_hot) to 74.0 degrees (ss_cold); offset mean +- 3 sigma -83.2 to 80.4 nA.
The new order costs simulation time: about twice the Newton iterations a clock (note 15).

## 14. Stage A's NMOS memory out of saturation at full scale (open)
Seen: linearity bench, tt, schematic, once it printed each device's margin beyond Vdsat:
-110.7 mV at +10 uA, on stage A's lower memory of side A (reader and copy alike, at about
5 uA), and -23 mV on stage B's NMOS memories at their high side. Linearity stays at
0.003 uA, since reader and copy leave saturation together.
Cause: the memory of note 11 (two W5 L10 in series, L 20 in effect, for offset) needs about
0.55 V of drain voltage at 5 uA, and the cascode bias gives it about 0.49 V.
Tried (not kept; linearity and step benches, tt, schematic, on a copy of the project): a
cascode bias of its own for stage A's NMOS memories (vbns, 1.5 V) and vbnc 0.05 V higher.
The memories then kept 34 mV and more, the increments stayed within 0.2 %, but the least
margin was still -74.8 mV: the reader's own cascode in stage A's high-swing diode on the low
side (near cut-off its cascode leaves saturation by construction, while the reader does
not) and -21 mV on the P cascode of a floating pair's source, whose drain rises with the
summing node. Open: decide with the headroom row which devices a high-swing diode's own
cascode counts as, give the floating pairs' sources their own cascode bias, and rerun the
whole configuration, since each change moves the charge balance of note 9.

## 15. Transient benches slower than the 3-minute aim (open, four attempts)
Seen: the leak bench (two runs of 60 clocks) takes about 6.5 to 7 minutes on one thread,
the linearity bench (82 clocks) about 5 minutes: ngspice needs about 3 to 5 s of CPU a
simulated us for the cell and the next cell that loads it (the benches' surroundings ask
for a whole second quota_accu there). Attempts, on the step bench at tt (10 us), with other
runs on the machine:
1. Print step (and so the largest time step) of 2, 10 and 25 ns: 45, 32 and 33 s wall, the
   edges' breakpoints set the step count.
2. Tolerances: reltol 1e-3 with gear, 20 s, but the increments moved by 0.08 percentage
   points; trap with reltol 1e-4 moved them by 0.25 points, and trap with reltol 1e-3
   stopped early ('timestep too small'). Kept: gear, reltol 1e-4.
3. The KLU solver in the transient decks: 60 s of CPU against 67 s, not enough to matter.
The whole configuration then stayed within 20 minutes on 8 cores.
Since note 13 the aim is further off: stage B's ordered steering adds events at each phi1
edge, about 2 ns apart, and 46 devices to each quota_clk. On the step bench at tt (3 us,
ngspice's rusage) the cell needs 15377 Newton iterations against 9635 before, with 909
rejected time points against 414; the leak deck (5 ns print step) needs about 4000
iterations a simulated us against 2100, about 10 s of CPU a us alone on the machine. The
leak bench now takes about 20 minutes on one thread and about 45 minutes inside a whole run
(eight runs sharing the machine), so leak and linearity carry `minutes = 60` in
signoff/quota.toml, past signoff's 30-minute default.
4. trtol 25 against the default 7, on the step bench at tt (10 us): 35339 iterations
   against 46534, and the worst increment moved from 0.213 % to 0.200 %. Not kept: a quarter
   is too little to bring the leak bench near the aim, for a looser truncation-error
   check on every bench.
The aim stays open in signoff/pending.

## 16. Stage A's mismatch in the loop gain (quota_nmem, quota_pmem, quota_clk)
Seen: a short bench (drift of a held 8 uA less that of a held 0, scaled to 50 clocks) on six
fixed-seed mismatch samples at tt gave 0.27 to 1.58 uA against the leak limit of 0.4 uA
(design review R11). Every clock the whole sum passes stage A's reader and copy, so their
mismatch error gm(I) dVt is a loop-gain error, and at nominal no row shows it.
Fix: each stage-A memory is two equal memories, A and B, that swap reader and copy roles every
clock, so the error alternates in sign and two clocks give (1 + e)(1 - e). The roles are set by
a parity latch in quota_clk (master open in phi1, slave in phi2, so it cannot race), reset to
A after a dump clock. The change was reviewed by reading before it was built (doc/design_review.rst,
H1 to H4): the role drives became two pairs per switch type so that a core branch is never
left open or joined to o at the swap, and the core-branch switches were widened. Stage A's
NMOS memory went back to one W5 L10 unit, since its offset now cancels too.
Result (drift bench, tt, six samples, schematic, with the P dummies of note 18 at 0.34):
0.028 to 0.303 uA, every one positive; the alternation itself reads about +-50 nA a clock at
8 uA and cancels over each pair of clocks. The residue follows the nominal balance of the
dummies (note 18), not stage A's mismatch.

## 17. No operating point with mismatch (benches)
Seen: drift bench, tt, mismatch samples 1 to 3: "Transient op failed, timestep too small",
every node NaN, while the nominal run converged. Narrower core-branch switches or removing
the latch keepers each made sample 1 converge: the parity latch, with both its clocks low at
t = 0, was left to the operating point and sat at its metastable point.
Fix: the benches start the parity latch with `.ic` (A reads), as they start the hold nodes.
Samples 1 to 3 then converged; the first dump sets the parity as in operation.

## 18. The injection balance after the role swap (quota_nmem, quota_pmem)
Seen: step bench, tt: increments falling from 998 to 991 nA over the step (loop gain about
1 - 1.3e-3) with all four stage-A dummies at W 0.30. The review's finding H1 foresaw it: the
swap cancels mismatch, not the injection, which has the same sign in both roles, and the new
hold node (one W5 L10, a diode switch beside it) moved the balance.
Fix: dummies retuned on the short schedule (dump, 4 clocks of +1 uA, 2 of 0) and then on the
drift bench at 8 uA at all five corners. N 0.30 with P 0.32, 0.33 and 0.34 gave, over 50
clocks at 8 uA: ff_hot -0.39, -0.21, -0.05 uA; fs_cold -0.31, -0.19, -0.08; sf_cold -0.09,
+0.05, +0.18; ss_cold -0.19, -0.08, +0.02; tt -0.14, -0.005, +0.14. The corners spread by
about 0.3 uA whatever the dummies; P 0.335 centres tt, where the mismatch samples spread.

## 19. Headroom at full scale (quota_core, quota_bias; three attempts)
Seen: linearity bench, ss_cold, after note 16: -111 mV on the floating pairs' P cascode
(XSPA2), whose drain is the N diode's gate about Vgs above the summing node; -5 mV on stage
B's NMOS memories and +12 to +14 mV on stage A's at 5 uA; linearity 0.0004 uA all the same,
since reader and copy leave saturation together. A DC fixture (the next cell's input stage
with +-5 uA into its summing nodes, and stage B fed 5 uA) reproduced these within 20 mV and
was used for the attempts below, with the drift bench at 8 uA for the leak:
1. Note 14's attempt (an own cascode bias for stage A's NMOS memories, vbnc 50 mV higher):
   -74.8 mV, on the old stage A.
2. Floating pairs' sources without cascode (P W5 L10, N W1.25 L10) and vbnc from a W0.5
   diode, vbpc from W1.0: every judged device 76 mV or more at every corner, but the leak
   went to -0.99 uA at ff_hot and -0.38 uA at tt. Raising vbnc alone did it: a high-swing
   diode's cascode falls into triode at the class-AB low side, where the memory's gate is
   near Vt, so a memory's drain voltage differs between tracking and holding.
3. vbnc from W0.6 (and vbpc from W1.1): N memories 51 to 57 mV, P 60 mV, but the leak -0.65 uA
   at ff_hot.
The floating pairs' sources without cascode (their margin 245 mV or more at ss_cold, about
9 nS on each summing node) were kept at first, with vbnc and vbpc as before, but the whole
run then missed cm_excursion: 46.8 to 52.6 mV at the five corners against 50 mV, where the
cascoded sources give 27.7 mV at sf_cold and 43.2 mV at tt (gain bench to the clock after the
second dump). A source whose current falls as its drain rises with the summing nodes' common
mode weakens the core's common-mode response in stage B's full step after a dump; the P
source alone did most of it (51.3 mV at sf_cold with the N source cascoded). The sources keep
their cascodes. The row stays open: the P cascode of the floating pairs and the NMOS
memories are short at full scale on the cold corners, and the NMOS memories also at ff_hot
(figures in README.md). For the memories, the vbnc that
gives them 50 mV at 5 uA and ss_cold is above the one that keeps the low side's diode
saturated. A wider NMOS memory (W/L 1) is the remaining lever; it doubles the hold nodes and
moves the balance of note 18 again.

## 20. Run cost (benches, quota_clk; four levers)
Seen: the whole run took 78 minutes on 8 cores, about 10 s of CPU a simulated microsecond
for the cell and a whole second cell as its load; the leak bench alone 45 minutes inside
the run (design review R12). ngspice's matrix load, the model evaluation of every device at
every Newton iteration, took 80 % of the analysis time, and the clock edges set the step
count: about 1180 time points a clock, 450 of them at the 2 ns print step between edges.
1. Load: the next cell's input stage (its bias, core, servo and stage A held as it tracks,
   benches/quota_next.spice) in place of a whole quota_accu: 31.5 s against 57.7 s of CPU
   on a 4-clock step deck at tt, increments within 0.1 nA. The recorded comparison (make
   load-check, tt, schematic): function 0.174 % against 0.146 %, leak 0.006 uA against
   0.017 uA, r_in 6.124 kohm both (doc/sweeps/load_check.md).
2. Largest time step 20 ns (it defaulted to the 2 or 5 ns print step): 44 s against 57.7 s on
   the same deck; increments moved by 0.1 to 0.2 nA, the drift at 4 uA by 0.1 nA a clock.
3. The start-up records from 2 x 20 to 2 x 12 clocks: settling takes about 6 us.
4. quota_clk's stage-B drives from one delay chain of three long-channel inverters in place of
   eleven delay inverters (104 to 84 devices in the block): 18 to 20 % fewer iterations at
   every corner on the short schedule (dump, 4 clocks of +1 uA, 2 of 0), the order of note 13
   kept with at least 1.0 ns between steps at ss_cold and ff_hot. The increments moved by up
   to 0.66 nA (sf_cold) at the configuration's reltol 1e-4 and by at most 0.42 nA at reltol
   1e-5, where the old block's own figures lie within 0.25 nA of its 1e-4 ones: the move is
   mostly the solver's resolution of the track switch opening.
Tried, not kept: trtol 15 (20 % fewer iterations, the drift moved 0.13 nA) and 25 (the run
stopped early). The role swap and the parity latch
added 40 devices to the cell, so the cost a microsecond fell less than the levers alone would
give. Figures of the whole run: README.md and doc/cpu.md.

## 21. Start-up lost on the supply ramp (benches/make_benches.py)
Seen: whole run, startup bench at ss_cold and sf_cold (then sf_cold alone): "Timestep too
small ... trouble with node iref" about 1.8 us into the supply ramp, so startup and
startup_state gave no value there.
Cause: the largest time step of 20 ns (note 20) let the solver step across the ramp where
the reference and the bias come up, and it could not recover.
Fix: the startup deck keeps the 5 ns largest step of its print step; it met 6 us and
startup_state at ss_cold, sf_cold and fs_cold (single-bench runs, schematic).

## 22. Run cost, second round (benches, quota_next, quota_bias, quota_cmfb; three attempts)
Seen: the whole run took 233.2 CPU-minutes against the aim of 150 (note 20). On the drift
bench at tt (13 clocks), ngspice took 12376 time points (950 a clock), 43270 Newton
iterations and about 2 ms of CPU an iteration, 80 % of it in the model evaluation of the
cell's and the load's devices. A deck of quota_clk alone, with no load, took 860 points a
clock, as many as the whole cell: the clock drives' edges set the step count, the analog
blocks add little to it.
1. The load's stage A cut to the readers (benches/quota_next.spice: in each core branch the
   memory that tracks there, its cascode and closed switches and the copy on its gate; 52
   to 20 devices): 12 % less CPU on the step bench and 5 % on the drift bench at tt (single-bench
   runs, schematic, four sharing the machine), with
   the increments within 1.2 nA (0.131 % against 0.132 %) and the drift bench's leak figure
   0.068 against 0.069 uA. Kept; make load-check records the comparison with a whole next
   cell (tt: function 0.130 against 0.140 %, leak 0.080 against 0.057 uA). Parallel units written as one device with m (quota_bias's four vcm capacitors,
   quota_cmfb's reference pair): 8 devices fewer, the same circuit.
2. Records at the shortest their rows allow: the linearity points as frames of 8 clocks
   whose first clock is the dump that loads the input, as the cell is used (82 to 73
   clocks); the offset over one pair of clocks after the dump (8 to 4 clocks, and see
   note 23); the start-up bench's reference run N, which has no supply ramp to cross, at the
   20 ns largest step of the other benches (note 21 keeps 5 ns for run R). Kept.
3. Looser time-step control: ngspice's charge tolerance chgtol 1e-13 in place of 1e-14
   halved the points of a deck of quota_clk alone and cut the step bench's iterations by
   36 %; trtol 15 in place of 7 cut the drift bench's by 18 %. But looser settings stop
   runs with "timestep too small" at a clock edge: with ngspice's debug output every node
   is NaN, at any step, so the kit's transistor model has returned NaN and the solver does
   not recover. Which deck fails moves with any change (on the clock block alone with
   chgtol 3e-13: the whole block fails, so does the block without its stage-B gates, and
   the same with one inverter fewer runs). A whole run of the working tree with the cells
   of 441d5b3 and trtol 15 (the configuration otherwise unchanged): 118.9 CPU-minutes, but 17 of its transient
   simulations stopped this way at all five corners, so the
   verdict was FAIL. Not kept: the configuration's settings (reltol 1e-4, gear, default
   trtol and chgtol) have run every bench at every corner in every whole run so far.
Tried for the clock drives, not kept: a single slow ramp read by four inverters of skewed
thresholds in place of the delay chain and its gates (the order of note 13 comes out
reversed on the falling edge by itself): 6 % fewer points, too little for a new drive
whose edges move the injection balance of note 18; halving the delay inverters' lengths
gave 14 % fewer points but leaves under 1 ns between steps at the extreme corners.
Result (clean-clone run of 441d5b3 on 8 cores, levers 1 and 2, schematic): 197.2
CPU-minutes and 25.9 minutes of wall time, against 233.2 and 30.5 for a6e62ce; 5.06 million
Newton iterations against 5.59, and 2.13 ms of CPU an iteration against 2.29 (the time an iteration varies by about 15 %
from bench to bench with what else runs on the machine). The aim of 150 stays open: at
about 6 s of CPU a clock for the cell and its load, the records the rows define (two runs
of 60 clocks for leak and 73 for linearity at five corners, among others) cost more.

## 23. Offset read over an odd number of clocks (quota/measure.py)
Seen: reading the 8-clock offset records of eight of the 30 mismatch samples at ss_cold
clock by clock: the increments alternate by up to +-62 nA about their mean (sample 1: +46 and -77 nA in turn),
stage A's two memories taking the reader's role in turn (note 16). The figure, a fit over
the last four samples, weighs three increments 3:4:3 and so takes a fifth of the
alternation: -3.3 nA for a mean of -15.6 nA on sample 1.
Fix: the per-cycle offset is the mean increment over one pair of clocks, one of each role,
after the dump clock's own step: (Y(3) - Y(1)) / 2. The increments repeat from the second
clock after the dump (the means over clocks 2-5, 3-6 and 4-7 agree within 0.1 nA, single
increments within 0.3 nA, on those samples), so the record is the dump and three clocks. The alternation is printed beside it
(offset.alternation_na): it stays in an odd frame's sum, bounded, and does not grow with
the frame. Tests: offset_pos and offset_neg, whose increments alternate by 40 and 25 nA.

## 24. Headroom judged the reader's cascode after the frames changed (benches/make_benches.py)
Seen: whole run after the linearity points became frames of 8 clocks (note 22): headroom
-132 mV at ff_hot on stage A's NMOS memory A's cascode, where the run before gave -38 mV.
Cause: the headroom list judges the copy's cascode and leaves out the reader's (a high-swing
diode's cascode leaves saturation by construction near cut-off). Which memory reads at a
sample depends on the parity of the clocks since the dump: nine clocks (A copies) before,
eight (A reads) now, so the list judged the reader's.
Fix: the list judges memory B's cascode, the copy eight clocks after a dump; its docstring
gives the rule.

## 25. Run cost, third round (quota_clk, solver settings; four attempts, none kept)
Seen: the whole run still takes 189.8 to 197.2 CPU-minutes against the aim of 150 (note 22).
The runs below were made on decks rendered by `signoff sim signoff/quota.toml step --corner tt`
(the step bench) and on a deck of quota_clk alone with the bench's phases, run directly
with ngspice, eight at a time. Supply offsets of 0.7 mV steps (0 to 50 mV) stand in for
other corners to show how often a setting stops a run.
1. quota_clk's stage-B drives from two matched delay chains of opposite polarity, each of
   sn, snb, sp, spb, sdn and sdp one gate of a node from each chain (the same logic
   functions, the order of note 13 within 0.5 ns of the present block's at tt): 8681 time
   points against 8585 over 10 clocks of the clock block alone. No gain: the block's points
   follow the number of nodes that switch, and each phi1 edge switches 14, the four events
   of note 13 times two switch types plus the delay chain and the input buffer. Not kept.
2. The KLU solver: 10 % less CPU on the step bench (51.3 against 57.1 s), the increments
   within 0.001 percentage points. But the clock block alone stopped ('timestep too small')
   in 4 of 73 runs at supply offsets against 0 of 72 with the configuration's solver. Not kept.
3. chgtol 1e-13: 29 % less CPU on the step bench, but 13 of 16 runs at supply offsets
   stopped at a phase or dump edge, and the three that finished gave 0.126 to 0.221 %
   against 0.125 to 0.145 % for the 16 runs with the configuration's settings, all of which
   finished. On the clock block alone chgtol 2e-14 (17 % fewer points) stopped 2 of 32 runs
   and trtol 10 (12 % fewer) 1 of 32. Not kept.
4. Where the stops come from, on the clock block alone at chgtol 1e-13 (16 runs each):
   as drawn 11 stop; without the parity latches and the role drives none; role drives
   without their cross-coupling (each role from the parity and its delayed copy) 5;
   static latches without keepers 8; clocked-inverter latches 13; 100 fF on the latch
   nodes 1; Schmitt-trigger phase inputs 9 (and 4 of 16 even at the configuration's
   settings). With 2 ns phase edges none stop, with 10 ns edges runs stop even at the
   configuration's settings. Each stop comes about 1.5 ns into a phase or dump ramp, as the
   first gates cross their thresholds, and every node is NaN from then on. The architecture
   fixes the bench's 5 ns edges, and no change to the block made the looser settings safe.
   Not kept.
Also measured: the CPU of a run depends on what else runs. The step bench at tt took 57 s of
analysis alone, 59 to 62 s four at a time and 64 to 75 s eight at a time, so a whole run on
8 cores counts about a fifth more CPU than the same runs one at a time.
Result: the aim of 150 CPU-minutes stays open in signoff/pending with its best figure (189.8
CPU-minutes, commit e007c4a's run). The clock block is near the fewest switching nodes its
order of events allows, the records are the shortest their rows define, and the
configuration's solver settings are the loosest that have not stopped a run.

## 26. Drawing quota_core, quota_nmem and quota_pmem (layout/*.tcl)
Each block is drawn by one Magic script from the kit's generators, its matched devices as
interleaved unit fingers (ABBA, dummies at the row ends), and signed off by its own analog
configuration (signoff/quota_core.toml and the two memory ones: DRC, LVS, extraction and one
row at tt, ss_cold and ff_hot). Failures met while drawing, with cause and fix:
- A second `magic::gencell` in one headless script dropped the first device ("box is in
  cell ..., not in the edit cell"). Fix: make every device cell first with
  `gencell_makecell`, then load the top cell and place them with `getcell`.
- Widths whose half falls off the 5 nm grid (W 1.25 split in two, W 0.335): the generator
  centres the gate and rounds, so LVS saw 1.5 % too little. Fix: units of W 0.63 and 0.62
  for quota_core's NMOS sources; quota_pmem's dummies at W 0.33 widened by 5 nm on one side.
- quota_core's quiescent current moved with the unit width: pair units of W4 beside diode
  units of W2 gave 15 % less I_Q than one common unit, and the schematic's single W16
  against W4 gives 12 to 14 % less than the drawn block (1.37 against 1.56 uA at tt; the plan's
  I_Q is 5/3 uA). The drawn block uses one unit for the pairs and their floating diodes (N W2,
  P W16), so the ratio that sets I_Q holds at every width effect. With the schematic given
  the same units (ng), schematic and extracted runs of the core alone agree (r_in 6.445 kohm
  at tt), but the whole cell then misses the summing-node common-mode row through a dump
  (89.7 mV at ff_hot against 50, four corners over; 43.2 mV without) and its leak at tt rose
  from 0.08 to 0.30 uA (gain and leak benches, schematic). Not kept yet: quota_core's schematic
  keeps its single devices until the servo is retuned for the drawn I_Q (signoff/pending,
  layout-extracted). For the leak a lever is known: quota_pmem's dummies at W 0.32 in place of
  0.335 bring it back to 0.029 to 0.135 uA at the five corners with the drawn I_Q (leak bench,
  schematic with ng; 0.026 to 0.301 uA with 0.335). The memories' fingers are given as ng: there
  the unit width moved the copy error by under 0.001 points.
- DRC on the generators' own vias at the small switches (Metal1 and Metal2 spacing, Metal2
  area), a via past the end of its Metal2 track, a 0.03 um Metal2 notch, and an N-well tie
  inside the thick-oxide marker 0.62 um from the well's edge (NW.e1). Fix: those devices drawn
  without the generator's vias and wired by the script; tracks lengthened; ties 0.7 um inside.
- Hold-node coupling in the extracted netlists: quota_nmem's p2d bus 2 um under the hold
  tracks put 0.12 fF on gb (copy error +1.31 % against -0.09 % on the schematic), quota_pmem's
  dummy contact bar across the poly end put 0.069 fF of p2 on gb (1.40 % against 0.95 %), and
  its adjacent ga and gb tracks 2.0 fF on each other (the held copy moved 1.74 % when the reader
  stepped to 3 I_Q). Fix: the p2d bus below a grounded rail that shields the hold row
  (0.034 fF, +0.16 %), the bar 1.3 um above the gate end (0.030 fF, 0.88 %), and supply shield
  tracks between ga and gb (0.13 fF, 0.21 %).
- quota_core's summing nodes: with the tracks ordered inp, inn, ta, tb, inn took 8.7 fF from ta
  and inp 1.1 fF. Fix: the order ta, inp, inn, tb (8.9 against 9.3 fF).
- The core bench's `let a = b > c ? ...` wrote a file: in an ngspice control line '>' is an
  output redirection. Fix: the larger of two as (a + b + |a - b|) / 2.
Left open: Magic's netlist writer gives a dummy whose drain and source are one net (the hold
nodes' half-size dummies) a junction the size of that net's whole Metal1 area (as 12.3 pm2 on
quota_nmem's ga against about 0.1 drawn). Set by hand to the drawn area, the copy error moved
by 0.003 points; its leakage at ff_hot in the whole cell is not analysed yet.

## 27. Benches that read what extraction renames (benches/make_benches.py, quota_cell)
Seen: Magic renumbers extracted devices and keeps only labelled nets, so the start-up bench's
`@n...xcore.xna...[ids]` and the linearity bench's headroom columns (`[vds]` and `[vdss]` of
core and memory devices by name) would void their runs once the blocks are drawn.
Fix: quota_cell, which stays a schematic, joins the core's top branch A through a 0 V source
(VTA) that the start-up bench reads; the headroom of each judged device of a drawn block
comes from a replica of the same size in the bench whose four terminals copy the drawn
device's nets through ideal voltage-controlled sources, which draw nothing. The hold nodes
and inner nets that benches set or read (ga, gb, qa, qb, da, db; gna, gnb, gpa, gpb, spa, spb,
sna, snb) are labelled in each layout's top cell. Figures side by side at tt, schematic
(single-bench runs): start-up 6 us both, the last reference sample of the core current
1.2203 against 1.2207 uA; headroom -23.910 against -23.899 mV, linearity 0.0070 against
0.0064 uA (the replicas' 96 extra sources move the time steps).
In the clean-clone run of commit 2013389 the linearity run at fs_cold with the replicas stopped
('timestep too small' at 41.3 us, node iref, every node NaN: the hazard of note 25), and
headroom and linearity had no value there. While signoff/quota.toml simulates the drawn blocks
from their schematics, the bench reads their devices by name again and the replicas are out of
benches/make_benches.py (commit 2013389 holds them); the extracted cell needs a headroom
reading that runs at every corner.

## 28. The whole cell on the extracted blocks, a first trial (signoff/quota.toml; open)
Seen: with the three drawn blocks' layout keys in signoff/quota.toml, the step bench at tt
(`signoff sim signoff/quota.toml step --corner tt`, P dummies at W 0.335) gave 0.98 % against
0.54 % on the schematic with the core's drawn units (note 26) and 0.13 % with its single devices. The increments rose with the held level, from 1002.5 nA in the
first clock to 1009.8 nA at 7 to 8 uA (the schematic's rose to 1005.4 nA), a loop gain above one
that would read as a leak near 0.5 uA over 50 clocks. The run took 100 s of analysis against 52 s:
the extracted netlists hold 450 devices against 318 (each unit finger and each shorted dummy is
a device of its own) and 542 capacitors.
Not kept: signoff/quota.toml simulates the schematics until the extracted cell meets the leak
row and the run's cost. Levers to judge: the injection balance of note 9 on the extracted hold
nodes (their wiring, the hold-row shields and the junction Magic gives the half-size dummies,
note 26), and fewer devices a block (wider units, dummies that are no transistors).

## 29. The whole cell on the extracted blocks, second attempt (kept)
Seen, in order:
1. The drawn units moved the core's two halves apart. With quota_core's schematic given the
   drawn fingers (ng), an operating point of bias, core and servo with the branches held at
   their drain levels and no feedback (the state of a dump's phi2, when stage B's feedback
   goes to vcm) gave the top branch (the N pairs) 1.664 uA and the bottom (the P pairs)
   1.412 uA at tt: the servo had to carry the 0.25 uA, and the summing nodes' common mode
   stood 52 mV above vcm (58 mV at ff_hot). In the gain bench's dump clock it reached
   90.3 mV at ff_hot. With the core's single devices the two halves had differed by only
   0.04 uA (1.475 against 1.512 uA), by the chance of two width effects.
   Cause: each floating pair's source is a quarter of a bias unit by width (N W1.25 against
   the unit's W5, P W2.5 against W10). Drawn as fingers of 0.63 and 0.62 um (N) and 1.25 um
   (P) they took the narrow-width effect of those fingers, which the bias's single wide
   units do not have: the N sources carried 7 % less than a quarter, the P sources more.
   Fix: the units are fingers. quota_bias draws an N unit as four W1.25 L10 fingers and a
   P unit as eight W1.25 L5; the servo's tail and sinks are made of the same N fingers, its
   P mirror of W10 fingers; quota_core's N sources are one W1.25 finger each (one row,
   dummy A B dummy, in place of the cross quad of two rows), its P sources two W1.25
   fingers. The bottom branch is then 1.664 uA (5/3 uA, the plan's I_Q) and the top
   1.598 uA at tt; what remains is the N pair's drain voltage against its diode's (L1). A
   cascode under the bias's P diode, which put the P unit's drain where the core's P
   sources' drains are, moved the top branch by 0.002 uA only, and on the extracted cell it
   stopped the start-up run at ss_cold on the supply ramp ('timestep too small' at iref,
   1.85 us; the run passes without it): not kept. Static common mode
   with no feedback: -8 mV at tt, +3 mV at ff_hot, -20 to -15 mV at the cold corners.
   Result, gain bench, schematic: cm_excursion 38.8 mV (tt), 48.4 (ff_hot), 28.9 (ss_cold);
   the peak is now the spike in every clock's gap (-41 to -48 mV at ff_hot), no longer the
   dump's phi2.
2. On the extracted blocks the loop gain rose above one. The step bench at tt gave 0.61 %
   with increments from 1002.2 to 1006.1 nA, and the drift bench a leak of 0.24 to 0.45 uA
   over six mismatch samples, every sample positive (schematic: 0.007 to 0.19 uA, of both
   signs). The drift bench without mismatch, with one drawn block at a time, found it in
   quota_nmem: +4.9 nA a clock at 8 uA (quota_pmem +0.4, quota_core -0.3; schematic -0.2).
   Removing groups of quota_nmem's extracted capacitors found which: without the six
   between the hold nodes and the clock nets (p2d 0.045 and 0.034 fF, p2 0.014 and 0.016 fF,
   roa and rob 0.015 fF each) it drifted by -0.5 nA a clock; without the hold nodes' 12 and
   9 fF to ground, their 0.64 fF to each other, or their capacitance to the memories'
   drains it did not move. 0.1 fF of clock on a 230 fF hold node is charge the dummies of
   note 9 do not balance.
   Fix: quota_nmem's hold-node dummies from W 0.30 to 0.28 (schematic and layout). Drift of
   a held 8 uA on the extracted cell, tt, no mismatch: +6.0 nA a clock at 0.30, +1.1 at
   0.28, -1.3 at 0.27 (0.275 is off the drawing grid). The schematic alone now drifts by
   -7.1 nA a clock (0.35 uA over 50 clocks): it cannot hold the wiring's clock coupling
   (LVS refuses the kit's cparasitic inside a drawn block), so its leak figures are
   pre-layout ones and the row is signed off on the extracted cell.
3. Magic's netlist writer gives a device whose drain and source are one net (the
   half-size dummies) a source junction equal to the net's whole Metal1 area and perimeter
   (12.3 pm2 and 105 um on quota_nmem's ga), where Magic's own record of the device gives
   both sides the drawn 0.102 pm2 and 1.28 um. layout/reduce.py sets such a source to its
   drain's. The drift moved by 0.1 nA a clock with it (4.9 against 5.0), so it was not the
   cause of item 2.
4. Cost. Magic's netlists hold each unit finger and each shorted dummy as a device (450
   devices in the cell and its load against 318 on the schematics). layout/reduce.py merges
   the parallel fingers (the same model, L, finger width and nets) into one device with ng
   fingers, as the schematics write them, and leaves out the dummies whose four terminals
   are one net; every capacitor stays. signoff/quota.toml simulates that netlist
   (`extracted`, checked by signoff against the schematic). Step bench at tt: 0.98207 % in
   80.4 s on Magic's netlists, 0.98185 % in 57.0 s reduced, 53.2 s on the schematics.
5. Headroom. The linearity bench can no longer read a drawn device by name. Each judged
   device of a drawn block now has a replica of its size in the bench on four DC sources of
   its own, apart from the cell; after the transient each source is set to the voltage its
   drawn device's terminal had at the full-scale sample instants, and an operating point
   gives the replica's vds and vdss. Unlike the replicas of note 27, which followed the
   cell through controlled sources during the transient, these take no part in it.
Result, the clean-clone CI run of commit 3e9a5e1 (signoff/quota.toml on the extracted blocks,
five corners): every binding row met, SIGNOFF OPEN with only the rows not built and the
headroom row (-25.5 to -96.4 mV, note 19) pending; function at most 0.46 % (ff_hot), leak
0.045 to 0.175 uA (ff_hot), leak under mismatch at most 0.104 uA, cm_excursion at most 46.8 mV
(ff_hot), noise estimate 15.7 to 16.0 nA, offset -59.3 to +52.7 nA; both planted faults
caught; 21.7 minutes and 155.9 CPU-minutes (doc/cpu.md).

## 30. When done is given (rtl/quota_seq.sv)
Seen: done was high in phi2 of a frame's last clock, where the held sum covered only N - 1 clocks.
Cause: the input of clock n reaches the output stage in phi1 of clock n + 1, so a frame's sum is
whole only from the end of phi1 of the next frame's dump clock.
Fix: done is given in phi2 of every dump clock but the first after reset, and that phi2 waits for
converted. The bench checks the previous frame's sum of N clocks as done rises, and the reset test
gives count and fast in the gap after a frame's last phi2.
Result: failures = 0 (160 frames, 3 resets), unknown_outputs = 0, the late-dump fault 328 failures,
worst_slack_ns = 0.1489 with no violation. Three mutants of done and its stretch each fail the bench.

## 31. The model's parameters from block runs (benches/model.py)
The model bench takes gain and leak from one clocked run of the four stage-A to stage-B chains
(benches/model/chains.sp: bias, clock block, quota_pmem into quota_nout and quota_nmem into
quota_pout of both sides, a bench current into each core branch at I_Q, 3 I_Q and I_Q/3, four
clocks each), offset from the difference of the sides, and noise from the noise bench rerun on
the same netlists; at tt it compares the model with a 32-clock record of the whole cell.
- Decks run by hand outside signoff stopped at "Unknown model type psp103va": the kit's OSDI
  models are loaded by the .spiceinit that signoff writes. Fix: run through `signoff sim`.
- A first schedule of three clocks a level gave a leak of 1500 ppm a clock: a branch step in
  phi1 couples into stage A's held copy while stage B tracks it (+2.3 nA for the +3.3 uA step
  of the N chain, -28 nA for the -4.4 uA step of the P chain), and it was read as a settled
  level. Fix: four clocks a level, the levels read only in clocks with no step, and the
  coupling read against the clock of the same stage-A role and added to the gain, as the cell
  feeds it back with the sum.
Result, tt, extracted (the clean-clone CI run of 959ca36): model_gain_err_pct 0.343,
model_leak_ppm -306, model_noise_na 15.94; err_pct 0.46 % against 2 % (aim 1 %). Open: an
ideal integrator gives 0.24 % on the same record. The record's error a clock depends on the
input's sign (about +0.1 to 1.5 nA a +1 uA step, -3.4 to -5.4 nA a -1.25 uA step), which a
linear model cannot follow, and the chains hold the summing nodes stiff at vcm with no core;
the best linear fit to the record (leak +200 ppm, gain +0.18 %, 0.06 %) is analysis only and
not used (signoff/pending, model-parameters).

## 32. The sequencer through the stock flow (flow/run.sh)
- Routing was slow: the platform's tracks divide neither the site (0.48 um) nor the row
  (3.78 um), and pin access took 50 s of CPU in both global and detailed routing (201 s for
  the flow). Fix: tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a layer
  adjustment of 0.3: 95 to 99 s of CPU for the flow.
- The flow's `make lvs` fails as installed. In its place the routed netlist (6_final.v) runs
  through the sequencer's self-checking bench and reset test in Icarus. Icarus refuses the
  cells' specify blocks, and the cells' flops read the delayed pins that those blocks make:
  the first try with the blocks dropped left every flop unknown (1,200,007 failures). Fix: the
  run-time copy of the cell models drops the blocks and reads the pins themselves (zero
  delay): failures 0, unknown outputs 0.
- The kit's KLayout deck (`make drc`, run once, not in CI) reports 15 density and fill items
  on the block alone and no width or spacing item; the flow's metal fill cleared only the
  top-metal ones, so it stays off and chip-level fill answers them (signoff/pending).
Result: worst slack 0.149 ns (hold, fast corner; setup 46.1 ns at slow) with a 5 % derate in
the SDC, no routing violation, 237 cells (27 flip-flops) besides fill in the CI run of 959ca36,
about 75 s wall on 2 threads.

## 33. The sequencer's dump never cleared the cell (rtl/quota_seq.sv, model, benches)
Seen: a step run with dump shaped as quota_seq made it (high exactly while phi1 was high) held
8.01 uA after the dump where 0 was due, at tt, ff_hot and ss_cold, extracted core and memories
(design review R17).
Cause: the clock block forms d = dump and not p1, which needs dump past phi1's fall through that
clock's phi2. The sequencer registered dump with phi1; the model latched a dump whenever phi1 and
dump were both high, so the self-checking bench passed; the transistor benches shaped dump from
mid-phi1 to mid-phi1; nothing ran the sequencer and the cell together.
Fix: one dump rule, written in quota_accu's port comment and followed by every view: dump rises
while phi1 of a frame's first clock is high and falls while phi1 of the next clock is high (master
period 1 of each, at both rates), staying high over frames of one clock back to back. The model
takes a dump as the cell does, the dump level as phi1 falls; the self-checking bench checks both
edges to the master period. With it one rate rule: the clock after a frame, in which the last
increment settles and the finished sum is read, runs at the finished frame's rate, and a new rate
takes effect from the second clock (design review R25; a register clock_fast). The two rates'
tick numbers became one table. The old shape is the planted fault seq_dump_phi1 (6,048 failures
of the self-checking bench), beside seq_dump_late (302). The frame bench (note 36) runs the RTL
with the transistors.
Result: logic bench failures 0, unknown outputs 0; the stock flow's worst slack 0.141 ns (hold,
fast corner), setup 47.2 ns, 244 cells with 28 flip-flops, no routing violation (runs of this
change's flow bench).

## 34. quota_lvl, the level shifter (cells/quota_lvl.spice, benches/lvl.sp)
- A first channel took its output from an inverter on x: on a 0.1 us vdd ramp with vddl at 0
  the inverter's gate coupled up and one output was left high. Fix: the output inverter is
  driven from xb, whose wide PMOS gate pulls xb up with vdd towards the held-low state, and a
  hold-low detector (a long PMOS from vdd with its gate on vddl, an NMOS at vddl) forces x low
  through XN3 while vddl is below about 0.5 to 0.8 V.
- The detector's node off was pulled down by XDP's channel charge as it turned on: with a 5 fF
  capacitor x still reached 1.5 V on a 0.1 us ramp (ff, 85 C, the channel alone). Fix: a 40 fF
  MOS capacitor from vdd to off, so off follows vdd from the start.
- The first bench used PULSE sources with a 20 ns largest step and stopped on 'timestep too
  small' at 10.5 us, the start of a pulse. Fix: PWL sources and a 10 ns largest step.
- An input inverter of hv devices in place of the kit's lv core devices (1/0.45 and 3/0.4 um,
  for about 0.4 V of overdrive at vddl 1.08 V, ss, -40 C) was tried against the stops of note
  38. It did not remove them, and its skew was 0.67 to 0.89 ns against 0.23 to 0.60 ns: not
  kept.
Result (lvl bench, schematic, the five corners): delay 1.00 to 1.22 ns (ss_cold), skew 0.40
to 0.60 ns, p1-p2 gap 60.5 to 60.8 ns, outputs at most 0.20 V and 0.10 uA while vddl is below
0.5 V; hold threshold 0.49 V (ff_hot) to 0.72 V (ss_cold), release 0.55 to 0.81 V; 0.14 to
0.16 uA a channel from vdd with vddl up. At vddl 1.08 V under vdd 3.6 V:
make lvl-crossings, doc/sweeps/lvl_*.md. The level shifters cost the step bench at tt 36,839
Newton iterations against 32,765 without them (+12.4 %).

## 35. Frame-start errors on real parts (quota/measure.py, benches/drift.sp)
Seen: over 30 mismatch samples at tt the held output after a dump with zero input read 4 to
102 nA against the own row's 20 nA, and the common mode through the dump 35 to 60 mV against
50 mV, judged at nominal only (design review R21, R26).
Cause: most of the first figure was not the dump's: a zero-input frame of N clocks holds N
times the per-clock offset plus, for odd N, one term of stage A's alternating offset.
Fix, attempt 1 (recorded): the drift bench takes 16 clocks (dump loading 8 uA, 5 clocks of 0;
dump, 5 of 0; dump, 1 of 0; dump, 1 of 0). The dump residue is |Y(8) - Y(14)|, two held sums
of the same length and parity, one after the dump of a running 8 uA and one after the dump of
a sum near zero, which cancels both offsets; the odd-frame term Y(15) - Y(14)/2 is printed
beside it. Both rows run on six fixed-seed samples in CI; make frame-start30 runs 30.
Result: on six samples at tt (drawn blocks extracted, before the level shifters) residue 0.02
to 0.11 nA, common mode 38.8 to 41.1 mV, odd-frame term -28.0 to +48.1 nA. Over 30 samples
with the level shifters (make frame-start30 on a clean clone of 8a7ca35, the phases as PWL
sources through 10 kohm and 50 fF, doc/sweeps/frame_start30.md): residue at most 0.33 nA,
common mode 31.6 to 45.9 mV, leak under mismatch at most 0.243 uA, odd-frame term -77.7 to
+61.8 nA; the run on 71400cf's benches (PULSE phases) gave the same to three digits. Every sample meets
both rows; the earlier 4 to 102 nA were the per-clock offset.

## 36. The frame bench: ngspice's d_cosim with the transistors (benches/frame.sp, sequencer.spice)
- A master clock from d_osc placed its edges by the analog time steps: they wandered by
  0.6 ns. Fix: a pulse source through an adc bridge.
- With d_cosim's default 1 ns output delay, ngspice cut back steps that had passed an output's
  instant and Icarus then saw time run backwards. Fix: outputs 40 ns after the master edge,
  twice the largest step (25 ns also ran at every corner with the fix below).
- XSPICE devices make ngspice tighten trtol from 7 to 1; set back to 7 as on the other
  benches (trtol 1 cost half as many iterations again).
- Bridges driving the cell's pins, or a buffer's gates, directly stopped runs on 'timestep too
  small' at an output edge: 0.17 ns ramps at 4.6 us at tt (the same instant with 0.35 ns, 0.5
  ns, 100 ohm in series and a buffer after the bridge); 2 ns ramps into a buffer ran at tt and
  stopped at ff_hot at 0.17 us, and at fs_cold at 5.6 us with a 40 ns delay; 0.17 ns ramps
  with a 40 ns delay stopped at every corner; a master clock from a d_source file stopped
  within the first microsecond. Fix, first: each bridge drove a linear load only, 2 ns ramps
  through 10 kohm and 50 fF into a buffer with the transistors of the kit's sg13g2_buf_1 on
  vddl; it ran at the five corners. Then (note 38) the buffer's lv devices went: 0.2 ns
  ramps through 10 kohm into 50 fF at the pin, as on the other benches.
Result (make frame-corners, doc/sweeps/frame_corners.md, drawn blocks extracted): worst held
sum 4.0 to 6.8 nA (ss_cold) from the ideal sums of frames of 1, 2 and 5 clocks, p1-p2 gap 59.4
(ff_hot) to 60.1 ns, about 45 thousand Newton iterations a corner. CI runs tt, ss_cold and
ff_hot, which bound both figures.

## 37. The start-up bench becomes the power-up (benches/startup.sp, quota/frame.py)
Seen: the start-up bench ramped vdd with the clocks running and vddl up from t = 0, which is not
the power-up order the cell needs (design review R27: with vdd up and vddl not, both phases high
would make quota_clk ring at 564 uA), and its two 12-clock runs cost about 92 thousand Newton
iterations a corner.
Fix: one run in the datasheet's order: vdd, the reference and the next cell's supply ramp from
0 in 5 us, vddl from 6 to 7 us, the sequencer's reset released at 8 us, then quota_seq's RTL
through d_cosim as on the frame bench. It prints the held sum of the first frame (1 clock,
read at done in the second clock), the settling time (that frame held within 100 nA), the
largest 0.25 us mean of the supply current before phi1 first rises, and the rises of p1 and
p2 inside the cell in that window.
Result (drawn blocks extracted, the five corners): settled at 9.60 us, the first frame within
3.6 to 4.2 nA, supply current at most 24 to 29 uA, no edge inside the cell before the clocks;
about 30 thousand iterations a corner.

## 38. Runs stopped at phase edges behind the level shifters (cells/quota_lvl.spice, benches)
- Seen: with the level shifters in quota_accu and the phases from 0.2 ns source ramps through
  100 ohm, the linearity bench at tt stopped on 'timestep too small' (the step cut down to
  2.5e-20 s, 'trouble with node iref') at 56.03 us, the start of a phi1 ramp, after 420,136
  Newton iterations, about 7.5 thousand a clock against 3.6 thousand before. With 2 ns ramps
  it stopped at fs_cold (17.5 us) and ff_hot (53.0 us). The frame bench's first cuts stopped
  the same way at bridge edges (note 36).
- Fix, attempt 1 (kept): each phase and dump source drives its pin through 10 kohm into 50 fF
  (0.5 ns), a weak core-cell output into its wire and the level shifter's input. The
  linearity bench then ran at the five corners in about 275 thousand iterations (3.8 thousand
  a clock). But the clean-clone run of 71400cf stopped twice more at ff_hot, the leak bench at
  31.03 us and gain2m at 0.562 us, each at the very start of a phi1 source ramp, from a quiet
  state; the gain2m stop repeats, and neither itl4 50, trtol 1, gmin 1e-11 nor abstol 1e-11
  moved it.
- Attempt 2 (not kept): the level shifters' input inverters of hv devices (note 34). On that
  gain2m run the stop went with 0.5/0.45 and 1/0.4 um devices and came back at the same
  instant with 1/0.45 and 3/0.4 um; taking out the hold-low detector or its MOS capacitor, or
  a linear capacitor in its place, did not move it.
- Cause, narrowed but not proven: every stop came at the first step of a PULSE source's ramp
  (27.4 ns into a 1 MHz clock, 62.4 ns into a 2 MHz one) or of a bridge's, from a quiet
  state, and no step or Newton setting moved it; the lvl bench had stopped the same way with
  PULSE phases (note 34). A PULSE source finds each next breakpoint anew from its period,
  where a PWL source lists them.
- Fix, attempt 3 (kept): the phases as PWL sources with every clock's edges listed
  (benches/make_benches.py); the frame and startup benches drive the pins through the same
  10 kohm and 50 fF, with no model of the core cell's lv buffer. The gain2m run at ff_hot
  that stopped at 0.562 us runs through.
- Seen: the linearity bench's headroom replicas take two operating points after the
  transient; at ss_cold, sf_cold and fs_cold both failed (dynamic and true gmin stepping and
  source stepping). A deck of the step bench's circuit with an operating point alone failed
  the same way at ss_cold, and passed with the level shifters taken out; a level shifter alone
  converged at once, and .nodeset values, more iterations, more gmin or source steps and
  rshunt 1e9 did not help. Fix: the replicas sit on sources of their own and need no cell, so
  the cell's supplies and references are set to 0 before their operating points, which then
  converge at once at every corner.
Result: in the clean-clone run of 8a7ca35 (doc/cpu.md) every bench ran at every corner and
sample.

## 39. Run cost with the level shifters (quota/measure.py, benches, signoff/quota.toml)
Seen: single runs at tt with the level shifters (Newton iterations of one run: step 37,145,
gain 70,540, gain2m 69,995, leak 222,338 and 218,545 for its two 60-clock records, offset
14,852 a sample, drift 61,180 a sample, frame 45,184, startup 33,057 with two frames, lvl
13,277, the model bench 160,295 at tt) put the whole run at about 6.0 million against the cap
of 5.5 million. The level shifters add about a tenth to every clock; the frame, startup and
lvl benches add about 0.46 million, 0.17 million of it paid back by the startup bench's single
record (note 37); the drift bench's 16 clocks on six samples cost 0.1 million more than its 12.
Fix: the leak bench's zero-input run B holds a sum near zero, so its drift is the per-clock
offset alone, linear in the clock count, and cancels stage A's alternating term over an even
count. It is read over 10 clocks from the same Y(9) as run A and scaled to A's 50, in a record
of 20 clocks against 60. On the same two 60-clock records at tt the row reads 0.03314 uA either
way (0.0331425 from the whole of run B, 0.0331434 from its first 10 clocks; run B moves 1 pA a
clock at nominal), and the leak bench takes about 297 thousand iterations a corner against
about 440 thousand. The startup bench reads the first frame only (it was two), and the frame
bench runs in CI at tt and the two corners that bound its figures; all five are recorded by
make frame-corners.
Result: the clean-clone run of 8a7ca35 counted 5.201 million iterations against the cap of 5.5
million (doc/cpu.md, with the count of each bench and corner): the frame bench about 44
thousand a corner, the power-up bench 21 thousand, the leak bench 293 to 300 thousand.

## 40. Leak at 3.6 V and -40 C (quota_nout, quota_pout, quota_pmem, benches; four attempts)
Seen: the leak bench at fast transistors, 3.6 V and -40 C, a crossing of the supply and
temperature ranges that no locked corner holds (they pair 3.6 V with 85 C and -40 C with
3.0 V): 0.484 uA against 0.4 uA, with quota_seq's phases and a 5 ns largest step (cells of
7d6f679). The drift bench, read as a loss a clock at 8 uA times 50, gave at the twelve
crossings of 3.0 and 3.6 V with -40 and 85 C at tt, ss and ff: 0.04 to 0.12 uA at 3.0 V
and 0.08 to 0.49 uA at 3.6 V, a loss everywhere at 3.6 V and largest cold (0.49, 0.43 and
0.38 uA at ff, tt and ss, 3.6 V, -40 C); at sf and fs, 3.6 V, -40 C, 0.37 and 0.49 uA.
Two settings of the benches read it low as well:
- The transient benches ran phases of 475 ns with 25 ns gaps; quota_seq makes 437.5 ns with
  62.5 ns gaps, and the loss a clock depends on the phase length. quota/measure.py's 1 MHz
  timing is now quota_seq's, and every generated deck, the model bench's chains and the
  model's testbench follow it.
- The 20 ns largest step read the leak low: the drift bench at ff, 3.6 V, -40 C gave 0.4748
  uA at 20 ns, 0.4862 at 5 ns, 0.4858 at 2 ns, 0.4859 at 1 ns and 0.4860 uA at 0.5 ns. The
  leak and drift benches now take 5 ns; halving it moved the leak bench's figure at that
  corner from 0.1517 to 0.1519 uA on the kept cells. The other benches keep 20 ns.
Cause: each memory's track or link switch leaves charge on its hold node that its dummy does
not take back, and the leak was a balance of two such errors of different shapes. Runs of
the drift bench at ff, 3.6 V, -40 C with one of quota_clk's drives at a 0.3 V lower high
level moved the loss of -9.8 nA a clock at 8 uA by: p1 +12.0 nA, snb -7.7, p1b -1.2, stage
A's drives +0.35, the role drives -1.5, all of them together +2.5. p1 and snb are
quota_nout's track switch and dummy. That switch opens between the hold node (about 460 fF)
and the cascode's drain (a few fF), so more of its channel charge lands on h than the
half-width dummy of its length takes back; alone (the stage-B hold bench, sweeps/stageb_hold.sp:
quota_clk driving stage B's memories through one hold, run with the earlier dummies at the
twenty crossings of the five process corners), quota_nout lost 9 to 21 permille of a held
0.8 uA, and what it lost moved by -6.8 to -1.8 permille a uA of level, most at 3.6 V and
cold. quota_pmem's dummies (W 0.32) took back more than their link left, a copy error of
+0.57 to +0.88 % in its own configuration, and the two met only near tt and 3.3 V.
Attempts, each on the drift bench with the drawn blocks extracted (stage A's dummy widths
first set in the extracted netlists, then drawn):
1. A linear fit of the four dummy sizes over the twelve crossings, from one step of each:
   predicted +-2.3 nA a clock, but a P dummy of W 0.2 L 0.8 in quota_pout, predicted to
   cut the loss at ff, 3.6 V, -40 C by 6 nA, moved the twelve by +0.1 to -2.4 nA (-0.1 nA
   there). The fit had extrapolated beyond its steps. Not kept.
2. Stage B's dummies sized on a memory alone with ideal 0.5 ns ramps (quota_nout W 0.3 L 0.8,
   quota_pout W 0.2 L 0.8): the whole cell then gained +6.6 to +11.8 nA a clock at all
   seventeen corners run (the twelve crossings, tt at 3.3 V, sf and fs at 3.0 and 3.6 V,
   -40 C), stage A's excess no longer offset. With quota_nmem's dummies at 0.24 it was -3.9
   to +2.2 nA, but quota_nmem's own copy error became 0.70 to 0.96 % against its row's
   0.5 %: not kept. With quota_pmem's at 0.26, -3.1 to +2.7 nA at sixteen of the corners.
3. With quota_clk's own drives (the stage-B hold bench) quota_pout's W 0.2 L 0.8 dummy still lost
   3.4 to 10.3 permille, most at 3.6 V. Stage B's dummies were sized on that bench so that
   what a memory leaves hardly moves with the level, the supply or the temperature: quota_nout
   W 0.3 L 0.85 (-0.5 to +0.8 permille a uA), quota_pout W 0.15 L 1.3 (0.0 to +0.5), over the
   twenty crossings of the five process corners. The whole cell with quota_pmem at 0.26
   gained +2.9 to +7.8 nA a clock at nineteen of them (the run at fs, 3.6 V, 85 C found no
   operating point).
4. quota_pmem's dummies at 0.22 (its copy error -0.17 to -0.32 %): -3.1 to +1.7 nA a clock
   at eight corners (tt at 3.3 V, 27 C and at 3.0 V, 85 C; tt, ff at 3.6 V, -40 C; ff at
   3.6 V, 85 C; ss at 3.0 V, -40 C and 3.6 V, 85 C; fs at 3.0 V, -40 C). Kept.
Result, the leak bench at every corner at both ends of the supply and the temperature (make
leak-crossings, doc/sweeps/leak_crossings.txt, drawn blocks extracted): 0.011 to 0.152 uA at
the twelve crossings of tt, ss_cold and ff_hot, the largest at fast, 3.6 V, -40 C (0.145 and
0.150 uA at tt and ss there); sf 0.035 to 0.183 uA; fs 0.065 and 0.036 uA at 3.0 V. At fs
and 3.6 V both runs stopped, at -40 C on 'timestep too small' at 37.5 us (node iref, the
hazard of note 38) and at 85 C with no operating point; not analysed (signoff/pending). Stage
B alone (make stageb-hold, doc/sweeps/stageb_hold.txt): quota_nout now keeps -1.0 to +2.6
permille of a held 0.8 uA and moves by -0.5 to +0.8 permille a uA of level, quota_pout -1.5
to +0.6 and 0.0 to +0.5, over the twenty crossings. In CI (clean clone of 4a0967d, doc/cpu.md)
the leak row reads 0.053 to 0.127 uA (ff_hot) at the five corners and leak_3v6_cold 0.152 uA,
leak under mismatch at most 0.148 uA on six samples; every other row met before is met
(function at most 0.45 %, gain error 0.25 %, common mode through a dump 44.6 mV, offset -51.9
to +56.9 nA), and the five planted faults are caught.
Bench cost: the leak bench's zero-input run B holds a sum near zero, so it is read over one
pair of clocks after the dump clock's own step (dump and three clocks), as the offset bench
reads the per-clock offset, and scaled to 50: the leak bench then takes about 270 thousand
Newton iterations a corner at the 5 ns step against about 297 thousand before. That leaves
room for one more leak run in CI, the own row leak_3v6_cold at ff, 3.6 V, -40 C; make
leak-crossings runs the others.
