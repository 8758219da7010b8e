# Error budget

The budget of the specification's first release: the four named sources (mirror mismatch,
output conductance, charge injection, kT/C on the memory gates) and the rest, against the
rows they bear on. "Estimate" lines are hand figures from the sizes in cells/ and the kit's
mismatch coefficients (A_VT 7 mV um NMOS, 4.5 mV um PMOS); "run" lines name the bench, the
corner and the netlist (extracted: quota_core, quota_nmem and quota_pmem from their drawn
layout, the other blocks from their schematics; schematic: every block). The transconductance figures
come from a DC sweep of 10/10 devices at tt (gm/I about 7/V for the N unit at I_Q, about
8.6/V for the P unit).

## Operating point (run: signoff sim, noise and stability benches, tt, schematic)
- I_Q = 5/3 uA a branch (iref 5 uA = three N units); class AB carries a side to about
  3 I_Q before its low half nears cut-off at full scale (5 uA a side).
- Memories: N unit W5 L10, P unit W10 L5, about 0.15 V overdrive at I_Q; drain voltages
  about 0.45 V at I_Q and 0.36 to 0.39 V at 3 I_Q, over tt, ss_cold and ff_hot (op runs of
  the memory blocks).
- Summing nodes: r_in 4.74 to 6.21 kohm a side (leak bench, every corner, extracted, the run
  README.md names, commit 4a0967d; 4.73 to 6.21 in 8a7ca35's), under the 10 kohm of the plan.

## 1. Mirror mismatch
Stage B is self-matching (the transistor that tracked feeds back), so its copies' mismatch
scales only the output. Stage A's two memories in each core branch swap reader and copy roles
every clock, so a pair's ratio error e enters the loop as (1 + e) and (1 - e) on alternate
clocks.
- Per pair, estimate: N at W5 L10, sigma dVt = 7 / sqrt(50) x sqrt 2 = 1.40 mV, x 7/V =
  0.98 %; P at W10 L5, 0.90 mV x 8.6/V = 0.77 %.
- Loop gain (leak): over two clocks 1 - e^2, about 1e-4 at e = 1 %, against the leak
  budget's 1e-3 a clock. Before the swap the same term was e itself, a few 1e-3 a clock: the
  short bench gave 0.27 to 1.58 uA on six samples (design review R11).
- Gain: an input that enters on an odd clock of an even frame passes stage A an odd number
  of times, so a frame of 8 clocks has gain 1 - e/2 on each part, about 0.5 % sigma; an odd
  frame keeps one clock of stage A's offset (design review H4).
- Offset: stage A's offset alternates too, and the per-cycle figure, the mean over one pair of
  clocks (design review R16), cancels it; what remains is the floating pairs' sources
  (about 10.5 nA differential) and the servo's correction (about 13 nA). The alternating
  part stays in an odd frame's sum as one clock's worth: -67.8 to +70.5 nA over the 30
  samples (offset.alternation_na, extracted, the run README.md names, commit 4a0967d;
  -67.2 to +70.1 nA in 8a7ca35's run, -52.3 to +41.9 nA in 3e9a5e1's, before the level
  shifters).
- Run, leak under mismatch (drift bench, tt, six fixed-seed samples, extracted, the run
  README.md names, commit 4a0967d): 0.0058 to 0.148 uA over 50 clocks (8a7ca35, before this
  release's dummies: 0.0016 to 0.131 uA; 3e9a5e1, before the level shifters: 0.007 to
  0.104 uA; 6f72d79, schematic with the earlier sizes: 0.024 to 0.198 uA); the stage-A alternation reads about +-50 nA
  a clock at 8 uA and cancels over each pair of clocks.
- Run, offset (offset bench, tt, 30 samples, extracted, the same run): mean -+ 3 sigma from
  -51.9 to +56.9 nA against +-100 nA (8a7ca35: -49.0 to +54.0 nA; 3e9a5e1: -59.3 to +52.7
  nA; 6f72d79, schematic: -53.0
  to +52.4 nA); at ss_cold
  (make mismatch30, schematic, cells of 441d5b3) -58.6 to +58.0 nA. An earlier run (a6e62ce,
  the fit over the last four samples) gave -46.1 to 62.7 nA at tt.

## 2. Output conductance
- Every memory and copy works under a cascode (N W5 L3, P W10 L2) biased for about
  0.45 V of drain voltage; reader and copy take their drain voltage from the same bias
  (high-swing readers, R4).
- Reader against copy at 3 I_Q, tt: +0.03 % (N), 0.00 % (P) (op of the memory blocks);
  before the drain voltage was raised from 0.26 V it was +0.24 % at 4 uA, which made the
  loop gain 1 + 2.4e-3 (doc/design-notes.md, 5).
- Summing-node shunt: 1 Gohm sources and cascoded floating-pair and servo sources give
  G r_in of about 1e-5 a clock.
- A high-swing diode's cascode falls into triode at the class-AB low side when vbnc is
  raised, so a memory's drain voltage differs between tracking and holding: raising vbnc
  for headroom moved the leak to 0.99 uA at ff_hot (doc/design-notes.md, 19).

## 3. Charge injection and clock feedthrough
- Switches W0.6 L0.45 on hold nodes of 0.2 to 0.5 pF. The N and P switches of a stage
  open on the same edge, so at y = 0 their errors cancel in the differential output; what
  remains grows with y, since the high half of the class-AB pair has the larger gm.
- Each memory type's dummy is sized to take back what its own switch leaves, so that the
  slope does not rest on one type's error offsetting another's of a different shape
  (doc/design-notes.md, 40). Before, stage B's NMOS memory lost more than the stage-A PMOS
  dummies gave back everywhere but near tt and 3.3 V: the leak reached 0.484 uA at ff,
  3.6 V, -40 C (leak bench, extracted, cells of 7d6f679).
- Stage B's track switch opens between its hold node (about 460 fF) and a cascode's drain of
  a few fF, so more than half of its channel charge lands on the hold node: quota_nout's
  dummy is W 0.3 L 0.85 and quota_pout's W 0.15 L 1.3. Alone through one hold (make
  stageb-hold, doc/sweeps/stageb_hold.txt, schematic, 3.0 and 3.6 V, -40 and 85 C, the five
  process corners) what they leave moves by -0.5 to +0.8 and 0.0 to +0.5 permille a uA of
  level, against -6.8 to -1.8 and -2.1 to +0.4 with the half-width dummies of the switches'
  length.
- Stage A: quota_nmem's dummies W 0.28 and quota_pmem's W 0.22 on the drawn blocks, about
  0.1 fF of whose clock wiring reaches each hold node (doc/design-notes.md, 29); their own
  copy errors +0.16 to +0.19 % and -0.17 to -0.32 %.
- Result, the leak bench at every corner at both ends of the supply and the temperature
  (make leak-crossings, doc/sweeps/leak_crossings.txt, extracted): 0.011 to 0.152 uA at tt,
  ss and ff, sf up to 0.183 uA (3.6 V, -40 C), fs 0.036 and 0.065 uA at 3.0 V; at fs and
  3.6 V the runs stopped (signoff/pending, fs-3v6). In CI (the run README.md names, commit
  4a0967d): 0.053 to 0.127 uA (ff_hot) at the five corners, 0.152 uA at ff, 3.6 V, -40 C.
- The slope is a balance of the four memory types, so it moves when a hold node's
  capacitance moves: make hold-spread reruns the leak bench with every hold node 10 %
  larger and smaller (not rerun on these cells).

## 4. kT/C on the memory gates
- Printed by the noise bench beside the estimate, at tt, extracted: 1.8 nA (stage A, NMOS,
  164 fF), 1.9 nA (stage A, PMOS, 168 fF), 1.1 nA (stage B, NMOS, 462 fF) and 1.1 nA (stage
  B, PMOS, 486 fF), each hold node's capacitance from an AC admittance; already inside the
  tracked noise that .noise gives.

## 5. The rest
- Settling: the readers carry x + y in both phases (the spare stage-B copy feeds the
  summing nodes in phi1), so each memory steps by x; hold-node time constants are a few
  tens of ns at I_Q against 437.5 ns phases.
- Noise per held sample: estimate from .noise plus kT/C (noise bench), now with the core's
  floating-pair sources, the servo and the bias lines: 15.7 to 16.0 nA rms against 60 nA over
  the five corners (extracted, the run README.md names; 16.1 to 16.3 nA on the schematic).
  The largest term is stage A's PMOS memory at full scale, about 9.3 nA; core about 2.8 nA,
  servo about 1.9 nA, the bias lines 0.2 nA in y (common to both sides).
