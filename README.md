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
 clk (16 MHz) --> quota_seq (rtl/, 1.2 V core cells on vddl) --> done; count, fast, converted in
                     | phi1 phi2 dump at vddl levels
                     v
 quota_accu:   quota_lvl x3 (vddl to vdd; held low while vddl is down) --(ph1 ph2 dmp)--> quota_clk
 iref --> quota_bias --(vbn vbnc vbp vbpc vcm)--> every block
 quota_clk --(p1 p1b sn snb sp spb sdn sdp p2 p2b p2d d db, roles rna rnb roa rob)--> switches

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
quota_clk, quota_lvl (one level-shifter channel from vddl to vdd); the levels above,
quota_cell (one integrator, bias nets as ports) and quota_accu (three quota_lvl channels,
quota_bias and quota_cell: the deliverable, with the pin rules for dump, rate and power-up in
its port comment). The sequencer quota_seq (rtl/quota_seq.sv) makes phi1, phi2, dump and done
from the 16 MHz master clock; the frame and startup benches run its RTL with the cell.

## Results

The extracted column comes from one run, `signoff run` on each configuration inside `.ci/run`
on a clean clone of commit 4a0967d (2026-12-26, verdict SIGNOFF OPEN for signoff/quota.toml
with only the headroom row open, SIGNOFF PASS for the three drawn blocks' own configurations,
5.302 million Newton iterations against the cap of 5.5 million, 33.5 minutes on 8 cores,
214.3 CPU-minutes; doc/cpu.md). There signoff/quota.toml simulates the three drawn blocks
(quota_core, quota_nmem, quota_pmem) from their **extracted** netlists (Magic's
capacitance-only extraction, parallel unit fingers merged by layout/reduce.py) and the blocks
not drawn yet (bias, servo, clock block, stage B, the level shifters) from their schematics,
at the five corners of the locked limits (tt 3.3 V 27 C vddl 1.2 V; ss_cold 3.0 V -40 C
1.08 V; ff_hot 3.6 V 85 C 1.32 V; sf_cold and fs_cold 3.0 V -40 C 1.08 V), and the leak
bench also at ff_hot with the temperature at -40 C (own row leak_3v6_cold); signoff's table
calls such a run "on the schematic" since five leaves are not drawn. The schematic column is
`make schematic` on commit 3e9a5e1 (doc/sweeps/schematic.md): every block from its
**schematic**, pre-layout figures, with the cells and benches of that commit, before the level
shifters, the phases through 10 kohm and 50 fF at quota_seq's timing, this release's hold-node
dummies and the dump, drift and power-up benches;
where a row has no schematic figure, that run does not hold its bench. Mismatch rows use
fixed-seed samples at tt. The noise figure is an estimate from .noise plus kT/C and is
labelled so.

| row | limit | extracted: worst (corner) | extracted: best | schematic: worst (corner) | status (extracted) |
|---|---|---|---|---|---|
| function_tt: worst increment of the +1 uA step | 5 % | 0.45 % (tt) | | 0.83 % (tt) | met |
| function: the same at every corner | 5 % | 0.45 % (tt) | 0.28 % | 1.21 % (ff_hot) | met |
| gain error, (8 x +1 uA - 8 x -1 uA)/2 against 8 uA | 3 % | 0.25 % (tt) | 0.0039 % | 0.87 % (ff_hot) | met |
| leak over 50 zero-input clocks at 8 uA | 0.4 uA | 0.127 uA (ff_hot) | 0.053 uA | 0.554 uA (fs_cold), missed | met |
| own: the same at 3.6 V and -40 C, fast transistors (leak_3v6_cold) | 0.4 uA | 0.152 uA | | | met |
| linearity, nine inputs, worst distance from the line | 0.15 uA | 0.0047 uA (tt) | 0.0014 uA | 0.0122 uA (ff_hot) | met |
| noise per held sample (estimate: .noise plus kT/C), every source | 60 nA | 15.96 nA (fs_cold) | 15.71 nA | 16.28 nA (tt, noise_schematic) | met |
| per-cycle offset (mean over one role pair), mean +- 3 sigma of 30 samples | 100 nA | +56.9 nA (tt; -51.9 on the other side) | | -45.6 nA (+45.2) | met |
| supply current at tt, 3.3 V (iref's 5 uA not included) | 400 uA | 44.6 uA (tt) | | 43.8 uA | met |
| phase margin, least of every loop (servo in both phases, memory loops) | 45 deg | 60.5 deg (ff_hot) | 68.8 deg | 58.2 deg (ff_hot) | met |
| start-up: from the start of vdd's ramp, in the power-up order (vddl, then reset), to the first frame's settled sum | 20 us | 9.60 us (all) | | 6 us (all; 3e9a5e1's bench, supply ramp then clocks) | met |
| stretch: gain error at a 2 MHz clock | 3 % | 7.08 % (ff_hot) | 2.97 % | 6.6 % (ff_hot) | missed (stretch, gates nothing) |
| own: leak under mismatch, drift bench, six samples (R5, R11) | 0.4 uA | 0.148 uA (sample 4) | 0.0058 uA | 0.512 uA (sample 4), missed | met |
| own: dump residue, two held sums of a 2-clock frame after the dump of 8 uA and of a sum near zero, six samples (R6, R26) | 20 nA | 0.25 nA (sample 5) | 0.017 nA | | met |
| own: summing-node common mode through that dump, six samples (R7, R21) | 50 mV | 41.2 mV (sample 6) | 32.2 mV | | met |
| own: summing-node common mode through the gain bench's dump, every corner (R7) | 50 mV | 44.6 mV (ff_hot) | 26.2 mV | 49.5 mV (ff_hot) | met |
| own: summing-node input resistance a side (R1) | 10 kohm | 6.21 kohm (ff_hot) | 4.74 kohm | 6.22 kohm (ff_hot) | met |
| own: servo loop with stage B tracking (phi1) | 45 deg | 60.7 deg (ff_hot) | 75.2 deg | 58.5 deg (ff_hot) | met |
| own: high-swing memory loops, least margin | 45 deg | 68.0 deg (ss_cold) | 73.5 deg | 67.8 deg (ss_cold) | met |
| own: memory loops' step overshoot | 23 % | 5.6 % (ss_cold) | 2.7 % | 6.3 % (ss_cold) | met |
| own: hold-node .op voltage against the transient at the sample instant (R8) | 5 mV | 1.09 mV (ff_hot) | 0.43 mV | 3.1 mV (ff_hot) | met |
| own: power-up, the first frame's held sum against its input (R27) | 100 nA | 3.60 nA (sf_cold) | 2.36 nA | | met |
| own: power-up, largest 0.25 us mean of the supply current until phi1 first rises (R27) | 400 uA | 28.5 uA (ff_hot) | 24.4 uA | | met |
| own: power-up, rises of p1 or p2 inside the cell before phi1 first rises (R27) | 0 | 0 (all) | | | met |
| own: frame bench, quota_seq's RTL through d_cosim, frames of 1, 2 and 5 clocks: held sum at done against the ideal (R17, R25) | 100 nA | 9.09 nA (tt) | 8.21 nA | | met (tt, ss_cold, ff_hot; make frame-corners ran all five on earlier cells) |
| own: frame bench, least p1-p2 non-overlap inside the cell (R18) | 25 ns | 59.40 ns (ff_hot) | 59.84 ns | | met (as above) |
| own: quota_lvl, longest channel delay, 50 % vddl to 50 % vdd (R18) | 3 ns | 1.22 ns (ss_cold) | 1.00 ns | | met |
| own: quota_lvl, largest rise-fall delay difference (R18) | 1 ns | 0.60 ns (ff_hot) | 0.40 ns | | met |
| own: least p1-p2 non-overlap inside quota_clk behind three channels (R18) | 25 ns | 60.46 ns (tt) | 60.75 ns | | met |
| own: the same over p1, p1b, p2 and p2b, drives let go against drives closing (R18) | 25 ns | 60.25 ns (ss_cold) | 60.56 ns | | met |
| own: quota_lvl outputs while vddl is below 0.5 V (R27) | 0.5 V | 0.199 V (sf_cold) | 0.167 V | | met |
| own: supply current of three channels and quota_clk while vddl is below 0.5 V (R27) | 1 uA | 0.100 uA (ff_hot) | 0.0009 uA | | met |
| own: headroom at +-10 uA, least margin beyond Vdsat (R3), at least | 50 mV | -96.5 mV (ss_cold) | -25.6 mV | -95.5 mV (ss_cold) | open after three attempts: the floating pairs' P cascode (cold corners) and stage B's NMOS memories |
| own: LU.b, largest distance from N+ outside a well to a substrate tie (drawn GDS) | 20 um | 11.86 um | | | met |
| own: space beside a wide line less the rule's, Metal1 to TopMetal2 (drawn GDS) | 0 um | 0.12 um | | | met |
| model against the transistors, 32-clock record at tt, share of full scale (model bench) | 2 % | 0.37 % (tt) | | | met (aim 1 %; an ideal integrator gives 0.25 %) |
| sequencer: failed checks of its self-checking bench around the model (Icarus) | 0 | 0 | | | met |
| sequencer: outputs unknown after reset (Icarus) | 0 | 0 | | | met |
| sequencer layout: worst setup and hold slack, slow and fast corners, 5 % derate (stock flow) | 0 ns | 0.141 ns (hold, fast) | | | met |
| sequencer layout: routing violations | 0 | 0 | | | met |
| own: the self-checking bench and the reset test on the routed netlist | 0, 0 | 0, 0 | | | met (in place of the flow's LVS) |

The leak figures of the two columns differ on purpose: the stage-A hold-node dummies are set
on the extracted cell, where about 0.1 fF of clock wiring reaches each hold node, which no
schematic holds (doc/design-notes.md, 29 and 40).

The drawn blocks, each in its own configuration on its **extracted** netlist (capacitance
only) at tt, ss_cold and ff_hot, the same CI run:

| block | size | row | limit | worst (corner) | best | DRC, LVS |
|---|---|---|---|---|---|---|
| quota_core | 47.1 x 54.3 um | summing-node input resistance, core alone | 10 kohm | 6.98 kohm (ff_hot) | 5.42 kohm | clean, match |
| quota_nmem | 30.3 x 31.8 um | copy error of the held current, I_Q and 3 I_Q | 0.5 % | 0.192 % (ff_hot) | 0.157 % | clean, match |
| quota_pmem | 39.4 x 20.5 um | copy error of the held current, I_Q and 3 I_Q | 1.5 % | 0.32 % (ff_hot) | 0.17 % | clean, match |

doc/layout_quota_core.png, doc/layout_quota_nmem.png and doc/layout_quota_pmem.png show them
(`make layout-plots`).

The model (model/quota_model.sv) takes its parameters from block runs at tt in the same run:
gain error +0.35 % a clock, leak -500 ppm a clock (a growth), noise 15.9 nA, offset 5e-8 nA at
nominal (signoff/pending, model-parameters); doc/datasheet.md gives its curves and a
255-clock frame that only the model can run.
`make hold` (extracted, 3e9a5e1's cells) holds 8 uA through a phi2 stretched to 100 us: it
drifts by 0.04 to 0.17 nA/us (ff_hot worst), so the sum stays within 10 nA for 60 us at ff_hot.

The five planted faults (tests/faults/) are caught in the same run:
- quota_nout's main output copy at W 6 in place of 5: function_tt 12.1 %;
- stage A's NMOS dummies on the link's own phase, in the schematic and the layout script
  alike: function_tt 13.2 %;
- two of quota_nmem's three substrate tie rails left out of its script: latchup_ties 26.3 um;
- the sequencer's dump one master period late: 302 failed checks of its bench;
- the sequencer's old dump, high only while phi1 is high: 6048 failed checks of its bench.

The offset bench prints beside the per-cycle figure the part that alternates with stage A's
roles (offset.alternation_na, -67.8 to +70.5 nA over the 30 samples): it cancels over each
pair of clocks and stays in an odd frame's sum as one clock's worth.

Outside CI (doc/sweeps/, schematic, cells of 441d5b3 unless stated; make crossings,
mismatch30, hold-spread and load-check predate the drawn blocks' fingers and dummy sizes of
notes 29 and 40, the level shifters and quota_seq's phases on the benches, and are not rerun
yet):
- make leak-crossings (drawn blocks extracted, cells of 4a0967d, doc/sweeps/leak_crossings.txt):
  the leak bench at every corner at 3.0 and 3.6 V and -40 and 85 C gives 0.011 to 0.152 uA
  at tt, ss_cold and ff_hot (0.145, 0.150 and 0.152 uA at 3.6 V and -40 C, where the cells of
  7d6f679 lost up to 0.49 uA), 0.035 to 0.183 uA at sf and 0.065 and 0.036 uA at fs and
  3.0 V; at fs and 3.6 V the runs stopped (signoff/pending, fs-3v6). Halving the largest step
  to 2.5 ns at ff, 3.6 V, -40 C moved the figure from 0.1517 to 0.1519 uA.
- make leak-10meg (drawn blocks extracted, cells of 4a0967d, doc/sweeps/leak_10meg.txt): with
  10 Mohm input sources in place of 1 Gohm the leak bench reads 0.134 uA at tt to 0.365 uA at
  ff_hot against 0.4 uA (0.323 uA at ff, 3.6 V, -40 C), so 10 Mohm a side is the least source
  resistance the datasheet offers; each source diverts about r_in/R of the sum a clock, 0.24 uA
  of the bench's 8 uA over its 50 clocks at ff_hot (design review R1).
- make stageb-hold (schematic, cells of 4a0967d, doc/sweeps/stageb_hold.txt): stage B's
  memories alone through one hold, at the same twenty crossings. What quota_nout's and
  quota_pout's track switches and dummies leave moves by -0.5 to +0.8 and 0.0 to +0.5
  permille a uA of level (doc/design-notes.md, 40).
- make crossings: at ss -40 C 3.0 V with best-case passives and at ff 85 C 3.0 V with
  worst-case passives, step, gain, drift (six samples), stability and noise meet every row
  (function 0.13 and 0.19 %, leak under mismatch at most 0.181 uA, phase margin at least
  66.0 deg, cm_excursion at most 29.4 mV); driven to 150 % of full scale (15 uA, reached
  without clipping) and dumped, the first clock after the dump is within 0.75 nA of the
  1 uA it loads and the next increments within 0.27 % at all seven corners.
- make mismatch30, in part: offset at ss_cold over 30 samples -58.6 to +58.0 nA (mean +-
  3 sigma, aim 75 met). The tt part of doc/sweeps/mismatch30_tt.md (drift leak 0.002 to
  0.194 uA, gain error 0.03 to 0.73 %) is from commit 1abaef0's cells, and its dump residue
  (up to 102 nA) is the older measure that held the per-clock offset (design review R26).
  The leak bench itself over 30 samples is not run yet.
- make frame-start30 (drawn blocks extracted, with the level shifters, on a clean clone of
  8a7ca35, before this release's dummies and bench phases; doc/sweeps/frame_start30.md):
  over 30 samples at tt the dump residue is at most 0.33 nA against 20 nA, the common mode
  through the dump 31.6 to 45.9 mV against 50 mV, the leak under mismatch at most 0.243 uA
  against 0.4 uA; the odd-frame term, printed beside them, -77.7 to +61.8 nA (one term of
  stage A's alternating offset, left in an odd frame's sum).
- make frame-corners (doc/sweeps/frame_corners.md, drawn blocks extracted, 8a7ca35's cells
  and benches): the frame bench at all five corners, held sums within 4.0 to 6.8 nA (ss_cold)
  of their frames' ideal sums, p1-p2 gap 59.4 (ff_hot) to 60.1 ns; CI runs tt, ss_cold and
  ff_hot, which bounded both there (8.2 to 9.1 nA on this release's cells).
- make lvl-crossings (schematic; doc/sweeps/lvl_sf_cold_hv.md, lvl_ff_hot_1v08.md): vddl
  1.08 V under vdd 3.6 V, delay 1.00 ns and skew 0.23 ns at sf -40 C, 1.12 ns and 0.51 ns at
  ff 85 C, p1-p2 gap at least 60.6 ns, outputs at most 0.20 V while vddl is down.
- make hold-spread: the leak bench at every corner with each hold node's capacitance 10 %
  larger and 10 % smaller, as the drawn blocks' wiring may make it: at most 0.260 uA
  (ff_hot, larger) and 0.152 uA (tt, smaller), within the 0.3 uA aim.
- make load-check (tt): CI's load, the next cell's input stage with stage A cut to its
  readers, gives function 0.130 % and leak 0.080 uA, against 0.140 % and 0.057 uA with a
  whole second cell as the load.

signoff/pending lists every row not met, with its best figure, and every part of the
specification not built or run yet.
doc/error-budget.md carries the error budget, doc/design_review.rst the review table,
doc/design-notes.md each design failure met with its cause and fix, doc/cpu.md the run cost.

## Commands

    make sim           # the main job: the step bench at typical, printing its figures
    make layout        # the drawn blocks' GDS from their Magic scripts, into build/layout
    make pex           # their extracted netlists (signoff extract, then layout/reduce.py), into build/pex
    make layout-plots  # doc/layout_*.png from that GDS
    make test          # everything: bench decks and quota_clk checked against their generators,
                       # the measurement tests, the layout, its extraction and the frame
                       # harness, then `signoff run` on each configuration in signoff/ with its
                       # wall time, the summed CPU of its simulations and their Newton
                       # iterations (at most 5.5 million in all), and the list signoff/pending
    make mismatch30    # outside CI: leak, gain and drift over 30 mismatch samples at tt,
                       # offset also at ss_cold; tables to doc/sweeps/
    make frame-start30 # outside CI: the drift bench (dump residue, common mode through the
                       # dump, leak under mismatch) over 30 mismatch samples at tt
    make frame-corners # outside CI: the frame bench at all five corners (CI runs the three
                       # that bound it)
    make lvl-crossings # outside CI: the level-shifter bench at vddl 1.08 V under vdd 3.6 V,
                       # at 85 C and -40 C
    make leak-crossings # outside CI: the leak bench at every corner at 3.0 and 3.6 V, -40 and 85 C
    make stageb-hold   # outside CI: stage B's memories alone through one hold, at the same crossings
    make leak-10meg    # outside CI: the leak bench with 10 Mohm input sources at every corner
    make frame-harness # quota_seq inside tb/quota_frame.sv, for the frame and startup benches
    make hold-spread   # outside CI: the leak bench at every corner, each hold node +-10 %
    make load-check    # outside CI: step and leak with a whole next cell as the load
    make hold          # outside CI: the held output through a phi2 stretched to 100 us
    make logic         # the sequencer's benches in Icarus (also a bench of signoff/quota.toml)
    make flow          # the sequencer through the stock OpenROAD flow (also a bench)
    make schematic     # outside CI: every bench on the schematics of all blocks (pre-layout)

`.ci/run` installs what the project uses (make, time, a Python environment with numpy, scipy,
pytest and klayout) and calls `make test`. Only signoff's last line SIGNOFF PASS is signed off.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It runs the benches at every
  corner and mismatch sample, and holds each figure to the locked limits. Only its last
  line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that fails is on
  signoff/pending.
- ngspice with the kit's OSDI models, and the IHP SG13G2 kit under PDK_ROOT.
- Python 3 with numpy and scipy for the measurement code (quota/measure.py), pytest for its
  tests, and the klayout module for the layout rules (layout/rules.py) and plots; matplotlib
  for the datasheet's plots (doc/plots.py, outside CI).
- Magic with the kit's device generators, for the layout scripts.
- Icarus Verilog for the model and the sequencer's benches, Yosys (with read_slang) and
  OpenROAD-flow-scripts with OpenROAD and OpenSTA under FLOW_HOME for the sequencer's flow
  (flow/run.sh).

## Layout of the project

- cells/: the blocks and the two levels above them; cells/make_clk.py types out
  quota_clk.spice from its list of gates (`make decks`).
- benches/: plain ngspice decks. The transient decks (step, gain, gain2m, leak, linearity,
  offset, supply, drift) are typed out by benches/make_benches.py from the schedules in
  quota/measure.py, and say so; each loads the cell with the next cell's input stage,
  benches/quota_next.spice. Hand-written: noise.sp and stability.sp; lvl.sp (three quota_lvl
  channels into quota_clk through a power-up and three clocks); frame.sp and startup.sp, which
  run quota_seq's RTL in Icarus through ngspice's d_cosim (tb/quota_frame.sv, the harness;
  benches/sequencer.spice, its master clock, bridges and output cells) with the cell: frames
  of 1, 2 and 5 clocks back to back, and a power-up in the datasheet's order followed by the
  first frames. noise_schematic.sh runs noise.sp on the schematic cells through signoff's
  header.
- layout/: one Magic script a drawn block (quota_core, quota_nmem, quota_pmem), placing and
  wiring the kit's generated devices; rules.py measures LU.b and the wide-metal spacing on
  their GDS (the rules bench of signoff/quota.toml, tests in tests/test_rules.py); plot.py
  draws doc/layout_*.png; reduce.py merges the parallel unit fingers of Magic's extracted
  netlists into one device each and leaves out shorted dummies (tests in tests/test_reduce.py),
  the netlists signoff/quota.toml simulates. Each drawn block has its own configuration
  (signoff/quota_core.toml and the memories'), with DRC, LVS, extraction and one row on the
  block alone.
- sweeps/: configurations and decks of the runs outside CI (the decks typed out by
  benches/make_benches.py too, but for the hand-written hold.sp and stageb_hold.sp);
  doc/sweeps/ holds their recorded tables.
- model/quota_model.sv: the real-number model, y(n+1) = (1 - l) y(n) + (1 + g) x(n) + o + e(n);
  benches/model.py takes its parameters from block runs at each corner (benches/model/) and
  compares it with the whole cell at tt.
- rtl/quota_seq.sv: the sequencer; tb/ holds its self-checking bench around the model, its
  reset test (benches/logic.sh runs both) and the frame harness of the frame and startup
  benches; flow/ runs it through the kit's stock OpenROAD flow
  (flow/run.sh, which also runs the routed netlist through both benches).
- quota/measure.py: reads each transient record, checks it against its bench's schedule
  (stop time, phase order, dump position) and prints the figures; quota/frame.py does the same
  for the frame and startup benches (held sums at done against their frames' inputs, the
  p1-p2 gap, the power-up window's supply current and edges); tests/ holds their tests and
  the synthetic records they use (tests/cases/, written by tests/cases/make_cases.py and
  make_frame_cases.py).
  quota/runcost.py tabulates each run's time from the run logs (doc/cpu.md).
- tests/faults/: the planted faults, patches that signoff applies to a copy (stage A's dummy
  phase in quota_nmem's schematic and layout script; quota_nout's copy width; two of
  quota_nmem's tie rails left out; the sequencer's dump one master period late; the dump
  high only while phi1 is high, as the sequencer once made it).
- signoff/: quota.limits.toml (the locked limits, an unchanged copy), quota.toml (cells,
  benches, the project's own rows, the planted fault) and pending.
- doc/: datasheet.md (the document an IP user reads first, its plots written by doc/plots.py
  from a signoff run), design-notes.md (each design failure with its cause and fix), design_review.rst
  (the review table), error-budget.md, cpu.md (run cost) and sweeps/.
