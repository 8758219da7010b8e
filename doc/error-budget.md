# Error budget

The budget of the specification's first release: the four named sources (mirror mismatch,
output conductance, charge injection, kT/C on the memory gates) and the rest, against the
rows they bear on. "Estimate" lines are hand figures from the sizes in cells/ and the kit's
mismatch coefficients (A_VT 7 mV um NMOS, 4.5 mV um PMOS); "run" lines name the bench, the
corner and the netlist (all schematic: no block is drawn yet). The transconductance figures
come from a DC sweep of 10/10 devices at tt (gm/I about 7/V for the N unit at I_Q, about
8.6/V for the P unit).

## Operating point (run: signoff sim, noise and stability benches, tt, schematic)
- I_Q = 5/3 uA a branch (iref 5 uA = three N units); class AB carries a side to about
  3 I_Q before its low half nears cut-off at full scale (5 uA a side).
- Memories: N unit W5 L10 (stage A's NMOS memory: two in series, L 20 in effect), P unit
  W10 L5, about 0.15 V overdrive at I_Q; drain voltages
  about 0.45 V at I_Q and 0.36 to 0.39 V at 3 I_Q, over tt, ss_cold and ff_hot (op runs of
  the memory blocks).
- Summing nodes: r_in 5.3 to 6.7 kohm a side (leak bench, every corner, the run README.md
  names), under the
  10 kohm of the plan.

## 1. Mirror mismatch
Only stage A's four reader-copy pairs are in the loop; stage B is self-matching (the
transistor that tracked feeds back), so its copies' mismatch scales only the output.
- N pair at L 10: sigma dVt = 7 / sqrt(50) x sqrt 2 = 1.40 mV; x 7/V = 0.98 %: 16 nA at
  I_Q. At L 20 (two units in series, as built): twice the area and about 0.7 times gm/I:
  about 8 nA.
- P pair: sigma dVt = 4.5 / sqrt(50) x sqrt 2 = 0.90 mV; x 8.6/V = 0.77 %: 13 nA at I_Q.
- Stage A, per clock, differential: sqrt(2 x 8^2 + 2 x 13^2) = 22 nA sigma (29 nA with
  the NMOS pairs at L 10).
- Floating-pair sources (I_Q/4, N W1.25 L10 and P W2.5 L5): 5.8 and 4.6 nA a source,
  10.5 nA differential; servo correction (I_Q/2 since note 13 of doc/design-notes.md:
  P W10 L5, N W2.5 L10; at I_Q/4 with P W5 L5 and N W1.25 L10 it was 9.4 nA): about
  13 nA differential, twice the current on twice the area. Total estimate: 28 nA sigma a
  clock (26 nA with the servo at I_Q/4, 32 nA with L 10).
- Effect on gain: a pair's ratio error of 1 % moves the loop gain by about 1 % of the
  current it carries: a few 1e-3 a clock on parts, the R5 case (own row, not built yet).
- Run (offset bench, tt, 30 fixed-seed samples, schematic, the run README.md names):
  sigma 27.3 nA, mean +- 3 sigma from -83.2 to 80.4 nA against +-100 nA (sigma 26 nA,
  -78.6 to 77.6 nA, with the servo at I_Q/4). With the NMOS
  pairs at L 10: sigma 35.7 nA, mean 3.9 nA, 111 nA (doc/design-notes.md, 11).

## 2. Output conductance
- Every memory and copy works under a cascode (N W5 L3, P W10 L2) biased for about
  0.45 V of drain voltage; reader and copy take their drain voltage from the same bias
  (high-swing readers, R4).
- Reader against copy at 3 I_Q, tt: +0.03 % (N), 0.00 % (P) (op of the memory blocks);
  before the drain voltage was raised from 0.26 V it was +0.24 % at 4 uA, which made the
  loop gain 1 + 2.4e-3 (doc/design-notes.md, 5).
- Summing-node shunt: 1 Gohm sources and cascoded floating-pair and servo sources give
  G r_in of about 1e-5 a clock.

## 3. Charge injection and clock feedthrough
- Switches W0.6 L0.45 on hold nodes of 0.2 to 0.5 pF. The N and P switches of a stage
  open on the same edge, so at y = 0 their errors cancel in the differential output; what
  remains grows with y, since the high half of the class-AB pair has the larger gm.
- The dummy size sets that slope: run step bench, tt, schematic, increments against y:
  dummy W 0.30: -0.2 % a clock per 1 uA of y; W 0.60: +3 %; W 0.32: -0.015 %. Leak with
  W 0.32 (leak bench): 0.075 uA at tt and 0.21 uA at ff_hot (limit 0.4 uA). As built (the
  stage-A NMOS memory at L 20 with a W 0.34 dummy, and stage B's NMOS dummy at W 0.30
  for the ordered steering of doc/design-notes.md, 13), the run README.md names gives
  0.14 (fs_cold) to 0.37 uA (sf_cold).
- The slope comes from a balance of the four memory types, so it moves when a hold node's
  capacitance moves: a P stage-A memory of L 10 (for less mismatch) took it back to
  -0.2 % (step bench, tt, schematic); that change was not kept.

## 4. kT/C on the memory gates
- Printed by the noise bench beside the estimate, at tt: 0.96 nA (stage A, NMOS, L 20),
  2.0 nA (stage A, PMOS), 1.1 and 1.2 nA (stage B, three gates on the hold node); already
  inside the tracked noise that .noise gives.

## 5. The rest
- Settling: the readers carry x + y in both phases (the spare stage-B copy feeds the
  summing nodes in phi1), so each memory steps by x; hold-node time constants are a few
  tens of ns at I_Q against 475 ns phases.
- Noise per held sample: estimate from .noise plus kT/C (noise bench), 14.3 to 14.6 nA
  rms against 60 nA over the five corners.
