# quota-accumulator

A fully differential switched-current integrator for IHP SG13G2 (sg13_hv devices, 3.0 to
3.6 V, -40 to 85 C): the analog computing cell of a microcontroller's always-on sensing
block. Each clock it adds one differential input current x to the sum it holds,
y(n+1) = y(n) + x(n), so that one later conversion of y replaces many conversions of x. A
dump clears the sum and loads the clock's input in the same clock. Full scale is 10 uA peak
differential (8 clocks of 1.25 uA); the input-referred noise aim is 60 nA rms a held sample.

The cell is a cross-coupled class-AB current-mode op-amp built from CMOS pairs, biased by
floating diode-connected CMOS pairs, with the memory switches in its branches, turned into a
lossless integrator z^-1/(1-z^-1) by two equal weight-1 output stages (feedback and output).
Each stage-A memory in a core branch is two equal memories that swap reader and copy roles
every clock, so their mismatch alternates in sign and leaves the loop gain to first order
(two clocks give 1 - e^2); stage B matches itself, since the transistor that tracked is the
one that feeds back.

```
 iref --> quota_bias --(vbn vbnc vbp vbpc vcm)--> every block
 phi1 phi2 dump --> quota_clk --(p1 p1b sn snb sp spb sdn sdp p2 p2b p2d d db, roles rna rnb roa rob)--> switches

 inp/inn ==> summing nodes ==> quota_core ==> stage A: quota_nmem + quota_pmem ==> stage B: quota_nout + quota_pout
   x          ^      ^        (class AB)     memories A and B: one reads in the  self-matching memories, track in phi1
              |      |                       core branch, the other copies and  |-- main copy (weight 1) ==> outp/outn: y
              |      |                       holds; roles swap every clock      |
              |      +== feedback (weight 1) outside phi1, the spare copy in phi1 ==+   feedback to a vcm node while dumping
              +------ quota_cmfb: holds the summing nodes' common mode at vcm in every phase
```

Blocks (cells/, one SPICE subcircuit a file, with the reason for each size beside its
devices; hand-written, but for quota_clk, whose gates cells/make_clk.py types out):
quota_bias, quota_core, quota_nmem, quota_pmem, quota_nout, quota_pout, quota_cmfb,
quota_clk; the levels above, quota_cell (one integrator, bias nets as ports) and
quota_accu (quota_bias + quota_cell, the deliverable).

## Results

All figures below come from one run, `signoff run signoff/quota.toml` inside `.ci/run` on a
clean clone of commit 7f254bd (2026-12-24, 78 minutes on 8 cores; a run on the same sources
before that commit gave the same figures for every row), on the **schematic** (no block is drawn yet), at the five corners of the locked
limits (tt 3.3 V 27 C; ss_cold 3.0 V -40 C; ff_hot 3.6 V 85 C; sf_cold and fs_cold 3.0 V
-40 C). The noise figure is an estimate from .noise plus kT/C and is labelled so.

| row | limit | worst (corner) | best (corner) | status |
|---|---|---|---|---|
| function_tt: worst increment of the +1 uA step | 5 % | 0.21 % (tt) | | met |
| function: the same at every corner | 5 % | 0.58 % (sf_cold) | 0.15 % (fs_cold) | met |
| gain error, (8 x +1 uA - 8 x -1 uA)/2 against 8 uA | 3 % | 0.43 % (ff_hot) | 0.009 % (tt) | met |
| leak over 50 zero-input clocks at 8 uA | 0.4 uA | 0.37 uA (sf_cold) | 0.14 uA (fs_cold) | met |
| linearity, nine inputs, worst distance from the line | 0.15 uA | 0.0072 uA (ff_hot) | 0.0019 uA (sf_cold) | met |
| noise per held sample (estimate: .noise plus kT/C) | 60 nA | 14.6 nA (fs_cold) | 14.3 nA (ff_hot) | met |
| per-cycle offset, mean +- 3 sigma of 30 fixed-seed samples | 100 nA | -83.2 nA (tt; +80.4 on the other side) | | met |
| supply current at tt, 3.3 V (iref's 5 uA not included) | 400 uA | 41.8 uA (tt) | | met |
| phase margin, common-mode servo loop | 45 deg | 55.9 deg (ff_hot) | 74.0 deg (ss_cold) | met (the memories' local loops not shown yet) |
| start-up from a supply ramp | 20 us | 6 us (all) | | met |
| stretch: gain error at a 2 MHz clock | 3 % | 8.5 % (ff_hot) | 4.5 % (sf_cold) | missed (stretch, gates nothing) |
| own: output after a dump with zero input (R6) | 20 nA | 1.1e-5 nA (ss_cold) | | met |
| own: summing-node common mode through a dump (R7), gain bench's second dump | 50 mV | 40.1 mV (tt) | 21.9 mV (ss_cold) | met |
| own: summing-node input resistance a side (R1) | 10 kohm | 6.7 kohm (ff_hot) | 5.3 kohm (sf_cold) | met |
| own: after ramp and dump, a correct increment and CM within 50 mV | 1 | 1 (all) | | met |
| own: hold-node .op voltage against a transient 445 ns into the hold (R8) | 5 mV | 3.1 mV (ff_hot) | 1.4 mV (ss_cold) | met |
| own: headroom at +-10 uA, least margin beyond Vdsat (R3), at least | 50 mV | -116.1 mV (ss_cold) | -108.6 mV (fs_cold) | open: stage A's NMOS memory at L 20 leaves saturation near 5 uA |
| model, sequencer bench, reset test, flow slack and violations | | | | not built |

signoff/pending lists every row not met, with its best figure, and every part of the
specification not built yet (the model, the sequencer, the layouts, the planted faults, the
datasheet). doc/error-budget.md carries the error budget, doc/design_review.rst the design
review's cases with the test that answers each (doc/design_review.rst a second review's),
doc/design-notes.md each design failure met with its cause and fix.

## Commands

    make sim           # the main job: the step bench at typical, printing its figures
    make test          # everything: bench decks and quota_clk checked against their generators,
                       # the measurement tests, then `signoff run` on each configuration in
                       # signoff/ with its wall time and the summed CPU of its simulations, and
                       # the list signoff/pending
    make mismatch30    # outside CI: leak, gain and drift over 30 mismatch samples at tt,
                       # offset also at ss_cold; tables to doc/sweeps/
    make hold-spread   # outside CI: the leak bench at every corner, each hold node +-10 %
    make load-check    # outside CI: step and leak with a whole next cell as the load

`.ci/run` installs what the project uses (make, time, a Python environment with numpy, scipy
and pytest) and calls `make test`. Only signoff's last line SIGNOFF PASS is signed off.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at every
  corner and mismatch sample, and holds each figure to the locked limits. Only its last
  line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that fails is on
  signoff/pending.
- ngspice with the kit's OSDI models, and the IHP SG13G2 kit under PDK_ROOT.
- Python 3 with numpy and scipy for the measurement code (quota/measure.py), pytest for its
  tests.

## Layout of the project

- cells/: the blocks and the two levels above them; cells/make_clk.py types out
  quota_clk.spice from its list of gates (`make decks`).
- benches/: plain ngspice decks. The transient decks (step, gain, gain2m, leak, linearity,
  offset, supply, startup, drift) are typed out by benches/make_benches.py from the schedules
  in quota/measure.py, and say so; each loads the cell with the next cell's input stage,
  benches/quota_next.spice. noise.sp and stability.sp are hand-written; noise_schematic.sh
  runs noise.sp on the schematic cells through signoff's header.
- sweeps/: configurations and decks of the runs outside CI (the decks typed out by
  benches/make_benches.py too); doc/sweeps/ holds their recorded tables.
- quota/measure.py: reads each transient record, checks it against its bench's schedule
  (stop time, phase order, dump position) and prints the figures; tests/ holds its tests
  and the synthetic records they use (tests/cases/, written by tests/cases/make_cases.py).
  quota/runcost.py tabulates each run's time from the run logs (doc/cpu.md).
- tests/faults/: the planted circuit fault, a patch that signoff applies to a copy.
- signoff/: quota.limits.toml (the locked limits, an unchanged copy), quota.toml (cells,
  benches, the project's own rows, the planted fault) and pending.
- doc/: design-notes.md (each design failure with its cause and fix), design_review.rst
  (the review table), error-budget.md, cpu.md (run cost) and sweeps/.
