# quota_accu: switched-current integrator

quota_accu is a fully differential switched-current integrator for IHP SG13G2, built from
sg13_hv devices for a 3.0 to 3.6 V supply and -40 to 85 C. Each clock it adds one
differential input current x to the sum it holds, y(n+1) = y(n) + x(n), so that one
conversion of y after a frame of N clocks replaces N conversions of x. A dump clears the sum
and loads the clock's input in the same clock, y(n+1) = x(n). Full scale is 10 uA peak
differential (for example 8 clocks of 1.25 uA). The sequencer quota_seq makes the clock
phases, the dump and a done flag from a 16 MHz master clock.

The cell is a cross-coupled class-AB current-mode op-amp of CMOS pairs biased by floating
diode-connected CMOS pairs, with the memory switches in its branches, closed into a lossless
integrator by two equal weight-1 output stages (feedback and output). Stage A's two memories
in each core branch swap reader and copy roles every clock, so their mismatch leaves the loop
gain to first order; stage B matches itself.

Figures below are marked with the netlist and the run that made them: **extracted** is the CI
run of signoff/quota.toml on a clean clone of commit 4a0967d, where quota_core, quota_nmem and
quota_pmem are simulated from their drawn layout (capacitance-only extraction) and the other
blocks, the level shifters among them, from their schematics; **schematic** is `make
schematic` on commit 3e9a5e1 (every block from its schematic, with that commit's benches,
before the level shifters); **model** is the real-number model (model/quota_model.sv) with the
parameters that the model bench takes from block runs at tt in the CI run of 4a0967d; the hold
figures are `make hold` on 3e9a5e1's cells (extracted), before the level shifters.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | supply; the cell draws 44.6 uA at 3.3 V, tt (extracted), iref not included |
| iref | input | 5 uA into the pin | bias reference; sets I_Q = 5/3 uA a branch |
| inp, inn | input | summing nodes at vcm (about vdd/2), at most 10 kohm a side | +x/2 into inp, -x/2 into inn; full scale 10 uA peak differential; the figures hold with sources of 1 Gohm and 100 fF a side, a source of lower resistance R a side takes about r_in/R of the sum a clock, and 10 Mohm a side is the least offered (input sources, below) |
| outp, outn | output | current into the next cell's summing nodes (at its vcm) | +y/2 out of outp, -y/2 out of outn |
| vddl | supply | 1.08 to 1.32 V (1.2 V nominal) | the sequencer's 1.2 V core domain, the level shifters' input side; 0.14 to 0.16 uA a channel from vdd while it is up (schematic, lvl bench) |
| phi1, phi2 | input | vddl CMOS (1.2 V core-cell outputs), non-overlapping, active high | stage B tracks in phi1, stage A in phi2; through quota_lvl to the cell's 3.3 V clock block |
| dump | input | vddl CMOS, active high | rises while phi1 of a frame's first clock is high and falls while phi1 of the next clock is high (stays high over frames of one clock back to back); a clock is a dump clock when dump is high as phi1 falls |

Pin rules, written once in quota_accu's port comment and followed by the sequencer, the model
and every bench:
- Dump: as in the table. The cell forms d = dump and not p1, so the dump must last past phi1's
  fall through that clock's phi2; a dump high only while phi1 is high does not clear the sum.
- Rate: the clock after a frame (the next frame's dump clock, in which the last increment
  settles and the finished sum is read) runs at the finished frame's rate; a new rate takes
  effect from the second clock of a frame.
- Power-up: vdd first, then vddl, then the sequencer's reset released. While vddl is below
  about 0.5 to 0.8 V each level shifter holds its output low (hold threshold 0.49 V at ff
  85 C to 0.72 V at ss -40 C, schematic, lvl bench), so neither phase is driven before the sequencer is
  powered and in reset; with both phases high at once the clock block would ring at about
  560 uA.
- Input sources: every figure here is for sources of 1 Gohm with 100 fF a side, as a cascoded
  DAC or sensor gives. A source of output resistance R a side diverts about r_in/R of the held
  sum every clock (r_in up to 6.2 kohm, at ff_hot). With 10 Mohm sources the leak bench reads
  0.134 uA at tt, 0.234 to 0.254 uA at ss_cold, sf_cold and fs_cold, 0.323 uA at ff 3.6 V
  -40 C and 0.365 uA at ff_hot against 0.4 uA (make leak-10meg, extracted, cells of 4a0967d;
  with 1 Gohm sources 0.053 to 0.127 uA in the CI run of 4a0967d), so 10 Mohm a side is the
  least source resistance offered, with 0.035 uA of the leak limit left at ff_hot; a plain
  uncascoded source at a microamp may fall below it.

The sequencer (rtl/quota_seq.sv, the kit's 1.2 V core cells on vddl):

| pin | direction | function |
|---|---|---|
| clk | input | 16 MHz master clock |
| rst | input | synchronous reset, active high: every output low, the sequence at a frame's dump clock |
| fast | input | 0: 1 MHz clocks, 1: 2 MHz clocks (not yet meeting its rows: see below); read at the start of each frame, in effect from the frame's second clock |
| count[7:0] | input | N, clocks a frame, 1 to 255 (0 is taken as 1); read at the start of each frame |
| converted | input | the converter has read the held sum |
| phi1, phi2, dump, done | output | the cell's phases and dump at vddl levels, by the rules above; done while the finished sum is held |

## Timing

At 1 MHz a clock is 16 master periods: phi1 high for 7, a gap of 1, phi2 high for 7, a gap of
1. At 2 MHz a clock is 8 master periods: phi1 3, gap 1, phi2 3, gap 1. Frames run back to back,
and the first clock of each frame is its dump clock. The input of clock n reaches the output
in phi1 of clock n+1, so the finished sum of a frame is on the output from the end of phi1 of
the next frame's dump clock; done is high in that clock's phi2, and the sequencer stretches
that phi2 until converted is seen. The held output during the stretch drifts slowly (make
hold, a phi2 stretched to 100 us with 8 uA held, extracted, on 3e9a5e1's cells; it stretches
the phi2 of a running clock, where the sequencer stretches a dump clock's, in which stage B
holds in the same way but its feedback goes to vcm):

| corner | held sum | drift during the hold | hold within 10 nA (0.1 % of full scale) |
|---|---|---|---|
| tt | 8.009 uA | +0.064 nA/us | 157 us |
| ss_cold | 8.020 uA | +0.039 nA/us | 258 us |
| ff_hot | 7.984 uA | +0.168 nA/us | 60 us |
| sf_cold | 8.019 uA | +0.050 nA/us | 198 us |
| fs_cold | 8.002 uA | +0.051 nA/us | 194 us |

The longest hold is therefore 60 us at 85 C, 3.6 V (ff) for a droop within 10 nA, and about
150 us or more at the other corners; a converter must read the sum within that time after
done rises. The first frame after a reset gives no done, since no finished sum precedes it.

The sequencer's outputs reach the cell through quota_lvl, one level-shifter channel each for
phi1, phi2 and dump: 1.0 to 1.2 ns from 50 % of vddl at the pin to 50 % of vdd at the clock block,
either edge, with a channel's rising and falling delays within 0.6 ns of each other, so the
sequencer's 62.5 ns gaps leave 59.4 to 60.8 ns of non-overlap between p1 and p2 inside the cell (lvl bench, schematic,
and frame bench, drawn blocks extracted, at the five corners).

The 2 MHz rate (fast = 1) does not yet meet its rows: the gain error reaches 7.3 % at ff_hot
against the 3 % stretch row, and a held sum loses about 1 % a clock to settling (design review
R24). It is not in the frame bench and is not offered for a frame until it does.

## Performance

| row | limit | extracted: worst (corner) | schematic: worst (corner) | model (tt) |
|---|---|---|---|---|
| worst increment of the +1 uA step, tt | 5 % | 0.45 % | 0.83 % | |
| the same at every corner | 5 % | 0.45 % (tt) | 1.21 % (ff_hot) | |
| gain error, (8 x +1 uA - 8 x -1 uA)/2 against 8 uA | 3 % | 0.25 % (tt) | 0.87 % (ff_hot) | +0.35 % a clock (parameter) |
| leak over 50 zero-input clocks at 8 uA | 0.4 uA | 0.127 uA (ff_hot) | 0.554 uA (fs_cold), missed | -500 ppm a clock, a growth (parameter): -0.20 uA over 50 clocks at 8 uA |
| the same at 3.6 V and -40 C, fast transistors | 0.4 uA | 0.152 uA | | |
| linearity, nine inputs, worst distance from the line | 0.15 uA | 0.0047 uA (tt) | 0.012 uA (ff_hot) | linear by construction |
| noise per held sample (estimate: .noise plus kT/C) | 60 nA | 15.96 nA (fs_cold) | 16.28 nA (tt) | 15.9 nA rms (parameter, from the noise estimate) |
| per-cycle offset, mean +- 3 sigma of 30 samples, tt | 100 nA | -51.9 / +56.9 nA | -45.6 / +45.2 nA | 5e-8 nA at nominal (parameter, the difference of the sides) |
| supply current, tt, 3.3 V (iref not included) | 400 uA | 44.6 uA | 43.8 uA | |
| phase margin, least of every loop | 45 deg | 60.5 deg (ff_hot) | 58.2 deg (ff_hot) | |
| start-up: from the start of vdd's ramp, in the power-up order, to the first frame's settled sum | 20 us | 9.60 us (every corner) | 6 us (3e9a5e1's bench: a supply ramp, then clocks) | |
| model against the transistors, 32-clock record, share of full scale | 2 % | 0.37 % (tt; an ideal integrator 0.25 %) | | |
| sequencer: failed checks of the self-checking bench; unknown outputs after reset | 0; 0 | 0; 0 (the routed netlist: 0; 0) | | |
| sequencer layout: worst slack at slow and fast corners, 5 % derate; routing violations | 0 ns; 0 | 0.141 ns (hold, fast corner); 0 | | |
| stretch: gain error at a 2 MHz clock (the sequencer's 3/8 phases) | 3 % | 7.08 % (ff_hot), missed | 6.6 % (ff_hot) | |
| leak under mismatch, six samples, tt | 0.4 uA | 0.148 uA | 0.512 uA, missed | |
| what a dump leaves: two held sums after the dump of 8 uA and of a sum near zero, six samples, tt | 20 nA | 0.25 nA | | |
| summing-node common mode through a dump, six samples at tt; every corner | 50 mV | 41.2 mV; 44.6 mV (ff_hot) | 49.5 mV (ff_hot) | |
| summing-node input resistance a side | 10 kohm | 6.21 kohm (ff_hot) | 6.22 kohm (ff_hot) | |
| headroom at +-10 uA beyond Vdsat, at least | 50 mV | -96.5 mV (ss_cold), missed | -95.5 mV (ss_cold) | |

Full scale is reached without clipping at every corner; the headroom row is an own margin
aim, missed at full scale by the floating pairs' P cascode at the cold corners and by stage
B's NMOS memories (signoff/pending). The schematic's leak misses are pre-layout figures.

The leak figures of the two netlists differ on purpose: the stage-A hold-node dummies are set
on the extracted cell, where about 0.1 fF of clock wiring reaches each hold node, which no
schematic holds (doc/design-notes.md, 29 and 40). The leak bench at every corner at both ends
of the supply and the temperature (make leak-crossings, extracted) gives 0.011 to 0.152 uA at
tt, ss and ff and at most 0.183 uA at sf (3.6 V, -40 C); at fs and 3.6 V its runs stopped
without a figure (signoff/pending).

## The cell with its sequencer

Two benches run quota_seq's RTL in Icarus through ngspice's d_cosim with the transistors (drawn
blocks extracted), its outputs through XSPICE bridges at vddl levels with 0.2 ns edges, each
through 10 kohm into 50 fF (a weak core-cell output and its wire), into quota_lvl:
- Frames of 1, 2 and 5 clocks at 1 MHz back to back with seeded inputs drawn from -1.25 to
  +1.25 uA a clock in steps of 0.25 uA, frame sums -1.25, +2.25 and -5 uA (the frame bench;
  larger inputs a clock are not in it): the held sum at done within 8.2 to 9.1 nA of each
  frame's ideal sum (tt worst) against 100 nA, p1-p2 gap at least 59.4 ns (ff_hot) (the CI run of 4a0967d at
  tt, ss_cold and ff_hot; make frame-corners ran all five corners on 8a7ca35's cells and
  benches, doc/sweeps/frame_corners.md).
- Power-up in the order above, vdd from 0 to its level in 5 us, vddl from 6 to 7 us, the reset
  released at 8 us (the startup bench): no edge of p1 or p2 inside the cell before the
  clocks, the supply current at most 24 to 29 uA (0.25 us means) through that window against
  400 uA, the first frame held within 2.4 to 3.6 nA of its input, settled 9.60 us after the
  ramp began (the CI run of 4a0967d, every corner).

## Error budget

doc/error-budget.md carries the budget of the four named sources with measured figures. In
short, on the extracted cell:
- Mirror mismatch: stage B is self-matching and stage A's role swap leaves 1 - e^2 over two
  clocks; leak under mismatch at most 0.148 uA over 50 clocks on six samples, offset
  -51.9 to +56.9 nA (mean +- 3 sigma of 30 samples) against 100 nA.
- Output conductance: every memory and copy under a cascode; summing-node resistance 4.7 to
  6.2 kohm a side, under the plan's 10 kohm.
- Charge injection: each memory type's dummy takes back what its own switch leaves (stage
  B's sized on its memories alone, stage A's on the extracted hold nodes); leak 0.053 to
  0.127 uA (ff_hot) over 50 clocks at 8 uA against 0.4 uA at the five corners, 0.152 uA at
  3.6 V and -40 C (fast).
- kT/C and noise: 15.7 to 16.0 nA rms per held sample (estimate from .noise plus kT/C)
  against 60 nA; the largest term is stage A's PMOS memory at full scale.

## Curves

Step bench at tt, extracted: the staircase of a dump and 8 clocks of +1 uA.

![step](datasheet_step.png)

Linearity bench at tt, extracted: the held sum after each of nine frames of 8 clocks, its
least-squares line and the distance from it.

![linearity](datasheet_linearity.png)

Noise estimate at tt, extracted: the input-referred contribution of each block at rest and at
full scale.

![noise](datasheet_noise.png)

Mismatch at tt, extracted: the per-cycle offset of 30 fixed-seed samples with mean +- 3 sigma,
and the leak under mismatch of six samples against its 0.4 uA limit.

![mismatch](datasheet_mismatch.png)

Model bench at tt: the whole cell (extracted) on a dump and 31 clocks of varied input, the
model with the parameters from the block runs, and the ideal sum. The model's largest
difference is 0.37 % of full scale; the ideal sum's is 0.25 %, since the cell's error a clock
depends on the input's sign, which the model's linear gain and leak do not follow
(doc/design-notes.md, 31).

![model](datasheet_model.png)

From the model alone (Icarus, the tt parameters and the noise estimate as its noise): a frame
of 255 clocks of a sensor current near 30 nA, against the ideal sum. This record is too long
for CI's transistor runs, so it exists only for the model: after 255 clocks the model holds
8132 nA against an ideal 7586 nA, mostly its +0.35 % gain a clock and its -500 ppm leak.

![frame](datasheet_frame.png)

## Drawn blocks

| block | size | area | row on the block alone (extracted, tt to ff_hot) |
|---|---|---|---|
| quota_core | 47.1 x 54.3 um | 2558 um2 | summing-node resistance 5.42 to 6.98 kohm (at most 10) |
| quota_nmem | 30.3 x 31.8 um | 965 um2 | copy error 0.157 to 0.192 % (at most 0.5) |
| quota_pmem | 39.4 x 20.5 um | 809 um2 | copy error 0.17 to 0.32 % (at most 1.5) |

![quota_core](layout_quota_core.png) ![quota_nmem](layout_quota_nmem.png) ![quota_pmem](layout_quota_pmem.png)

The sequencer is placed and routed by the kit's stock OpenROAD flow (flow/run.sh, the CI run
of 4a0967d): worst slack 0.141 ns (hold, fast corner; setup 47 ns at the slow corner) with a
5 % derate, no routing violation, 244 cells (28 flip-flops) besides fill. Its routed netlist passes
the self-checking bench and the reset test; the flow's own LVS does not run as installed, and
the kit's KLayout deck reports density and fill items that chip-level fill answers
(signoff/pending).
