# Run cost

The cost that gates is counted, not timed: ngspice's Newton iterations (traniter) summed over
every transient of every configuration in signoff/, the command benches', the mismatch
samples' and the planted faults' included, at most 5.5 million (`make test` fails beyond it
and prints the count beside the wall and CPU minutes). A machine's speed moves the seconds by
a third from run to run (the tables of earlier runs below) but not the count.

## The clean-clone run of 4a0967d

`.ci/run` on a clean clone of commit 4a0967d (8 cores, empty HOME, ../shared beside the clone;
signoff/quota.toml on the three drawn blocks' extracted netlists and the other blocks'
schematics, with the benches at quota_seq's phases, the leak and drift benches at a 5 ns
largest step, the leak bench's zero-input run over one pair of clocks and the own row
leak_3v6_cold) counted **5.302 million Newton iterations** against the cap of 5.5 million:
5,265,054 in signoff/quota.toml (its faults' runs and command benches included), 8,819 in
signoff/quota_nmem.toml and 27,774 in signoff/quota_pmem.toml. It took 33.5 minutes of wall
time (34.1 minutes for the whole of `.ci/run`) and 214.3 CPU-minutes. Verdict SIGNOFF OPEN
for signoff/quota.toml (only the headroom row open), SIGNOFF PASS for the three drawn blocks'
configurations. Against 8a7ca35's count: the leak bench at the five corners -208 thousand
(a 5 ns largest step and a 4-clock run B against 20 ns and 20 clocks), its run at ff_hot with
the temperature at -40 C +270 thousand, the drift bench at 5 ns +26 thousand. 0.2 million is
left under the cap, less than another leak run (about 270 thousand), so the other crossings
of supply and temperature are make leak-crossings (doc/sweeps/leak_crossings.txt). On 2
cores the run should take about 76 minutes (798b3c9's 72 minutes scaled by the count; not
run on 2 cores).

Thousands of Newton iterations a run (`python3 -m quota.runcost build/signoff/quota`, from
the run logs):

| bench | ff_hot | ff_hot_temp_-40 | fs_cold | sf_cold | ss_cold | tt | tt samples | sum |
|---|---|---|---|---|---|---|---|---|
| drift |  |  |  |  |  |  | 393 (6 runs) | 393 |
| frame | 44 |  |  |  | 42 | 44 |  | 130 |
| gain | 72 |  | 71 | 71 | 70 | 71 |  | 354 |
| gain2m | 71 |  | 70 | 70 | 69 | 70 |  | 349 |
| leak | 258 | 270 | 253 | 256 | 252 | 255 |  | 1543 |
| linearity | 279 |  | 273 | 275 | 272 | 275 |  | 1373 |
| lvl | 13 |  | 13 | 14 | 13 | 13 |  | 67 |
| noise | 3 |  | 3 | 3 | 3 | 3 |  | 17 |
| offset |  |  |  |  |  |  | 447 (30 runs) | 447 |
| stability | 5 |  | 5 | 5 | 5 | 5 |  | 24 |
| startup | 21 |  | 22 | 22 | 22 | 21 |  | 107 |
| step | 38 |  | 37 | 37 | 37 | 37 |  | 186 |
| supply |  |  |  |  |  | 22 |  | 22 |

Thousands of Newton iterations a run; 5013 over the runs that report it (noise and stability
print no rusage line; the model, logic, flow and rules commands and the faults' runs make up
the rest of the 5,265,054).

Seconds of ngspice's analysis time a run, the same run:

| bench | ff_hot | ff_hot_temp_-40 | fs_cold | sf_cold | ss_cold | tt | tt samples | sum |
|---|---|---|---|---|---|---|---|---|
| drift |  |  |  |  |  |  | 840 (6 runs) | 840 |
| frame | 92 |  |  |  | 99 | 92 |  | 282 |
| gain | 161 |  | 162 | 159 | 167 | 163 |  | 812 |
| gain2m | 161 |  | 158 | 160 | 173 | 154 |  | 806 |
| leak | 558 | 500 | 549 | 564 | 549 | 569 |  | 3289 |
| linearity | 652 |  | 656 | 638 | 628 | 632 |  | 3207 |
| lvl | 9 |  | 8 | 9 | 10 | 9 |  | 45 |
| offset |  |  |  |  |  |  | 1136 (30 runs) | 1136 |
| startup | 46 |  | 62 | 56 | 62 | 47 |  | 274 |
| step | 109 |  | 96 | 86 | 94 | 79 |  | 463 |
| supply |  |  |  |  |  | 54 |  | 54 |

Seconds of ngspice's analysis time a run; 11207 over the runs that report it.

## The clean-clone run of 8a7ca35

`.ci/run` on a clean clone of commit 8a7ca35 (8 cores, empty HOME; signoff/quota.toml on the
three drawn blocks' extracted netlists and the other blocks' schematics, with the level
shifters, the frame and power-up benches, the model, logic and flow benches and five planted
faults) counted **5.201 million Newton iterations** against the cap of 5.5 million:
5,164,473 in signoff/quota.toml (its faults' runs and command benches included), 8,819 in
signoff/quota_nmem.toml and 27,804 in signoff/quota_pmem.toml (quota_core's own bench is an
operating point). It took 35.1 minutes of wall time and 256.6 CPU-minutes. Verdict SIGNOFF
OPEN for signoff/quota.toml (only the headroom row open), SIGNOFF PASS for the three drawn
blocks' configurations.

The seconds do not scale with the count from run to run. The step bench at tt, run alone on
this machine afterwards with nothing beside it, took 37,124 iterations in 77.7 s of analysis
(2.09 ms an iteration) on this commit and 32,765 in 66.9 s (2.04 ms) on commit 798b3c9, whose
clean-clone run counted 5.03 million iterations and took 72 minutes on 2 cores: an iteration
with the level shifters costs about the same, so the count's 3 % rise puts this run near 76
minutes on such a machine (an estimate from those two figures, not a run on 2 cores). Inside
the 8-core run the step bench took 89 to 113 s a corner with the same count: eight runs side
by side took a seventh to a half longer each.

Thousands of Newton iterations a run (`python3 -m quota.runcost build/signoff/quota`, from
the run logs):

| bench | ff_hot | fs_cold | sf_cold | ss_cold | tt | tt samples | sum |
|---|---|---|---|---|---|---|---|
| drift |  |  |  |  |  | 367 (6 runs) | 367 |
| frame | 44 |  |  | 43 | 43 |  | 130 |
| gain | 71 | 70 | 71 | 69 | 71 |  | 352 |
| gain2m | 71 | 70 | 70 | 69 | 70 |  | 349 |
| leak | 300 | 296 | 296 | 293 | 297 |  | 1482 |
| linearity | 277 | 271 | 274 | 269 | 274 |  | 1365 |
| lvl | 13 | 13 | 14 | 13 | 13 |  | 67 |
| noise | 3 | 3 | 3 | 3 | 3 |  | 17 |
| offset |  |  |  |  |  | 446 (30 runs) | 446 |
| stability | 5 | 5 | 5 | 5 | 5 |  | 24 |
| startup | 21 | 22 | 22 | 22 | 21 |  | 107 |
| step | 37 | 37 | 37 | 37 | 37 |  | 185 |
| supply |  |  |  |  | 22 |  | 22 |

Thousands of Newton iterations a run; 4913 over the runs that report it.

Seconds of ngspice's analysis time a run, the same run:

| bench | ff_hot | fs_cold | sf_cold | ss_cold | tt | tt samples | sum |
|---|---|---|---|---|---|---|---|
| drift |  |  |  |  |  | 958 (6 runs) | 958 |
| frame | 127 |  |  | 108 | 101 |  | 336 |
| gain | 197 | 238 | 207 | 206 | 181 |  | 1030 |
| gain2m | 188 | 210 | 206 | 190 | 217 |  | 1011 |
| leak | 805 | 792 | 762 | 748 | 800 |  | 3906 |
| linearity | 755 | 792 | 793 | 781 | 784 |  | 3906 |
| lvl | 11 | 9 | 10 | 9 | 12 |  | 51 |
| noise | n/a | n/a | n/a | n/a | n/a |  | 0 |
| offset |  |  |  |  |  | 1427 (30 runs) | 1427 |
| stability | n/a | n/a | n/a | n/a | n/a |  | 0 |
| startup | 62 | 65 | 56 | 60 | 56 |  | 299 |
| step | 113 | 111 | 89 | 102 | 99 |  | 513 |
| supply |  |  |  |  | 56 |  | 56 |

Seconds of ngspice's analysis time a run; 13495 over the runs that report it.
No rusage line (not counted): noise/ff_hot, noise/fs_cold, noise/sf_cold, noise/ss_cold, noise/tt, stability/ff_hot, stability/fs_cold, stability/sf_cold, stability/ss_cold, stability/tt.

Newton iterations in every log of build/signoff/quota, the faults' runs included: 5,164,473

Where the cuts of this release went (doc/design-notes.md, 37 and 39): the leak bench's
zero-input record is 20 clocks read over 10 (about 297 thousand iterations a corner against
about 440 thousand), the power-up bench reads the first frame alone (about 21 thousand a
corner), the frame bench runs in CI at tt and the two corners that bound its figures (make
frame-corners runs all five), and the level shifters' own bench is about 13 thousand a
corner.

## Earlier runs (CPU-minute aims, replaced by the iteration count)

The signoff runs of `make test` inside `.ci/run` on a clean clone of commit 959ca36 (8 cores;
signoff/quota.toml on the drawn blocks' extracted netlists and the other blocks' schematics,
with the model, logic and flow benches and four planted faults) took 29.1 minutes of wall time
and 215.5 CPU-minutes summed over signoff and every simulation it waited for (`make test`
prints both). The aims are 35 minutes on 8 cores, met, and 150 CPU-minutes, missed: the aim
stays open in signoff/pending. The new benches cost little (the model bench 400 s of CPU at
tt, the flow about 100 s, the logic bench and the two new faults seconds to a minute); the rest
is that the same analog benches, on the same circuit, took 28 % more analysis time than in the
clean-clone run of 3e9a5e1 an hour before (leak 4049 against 3155 s, linearity 2790 against
2141 s, with the same figures to the last digit). The clean-clone run of aa6ad97 (documents
only changed) repeated it: 29.6 minutes and 221.2 CPU-minutes, leak 4036 s and linearity
2819 s. The leak run at tt took the same 197,886 Newton iterations and 56,366 time points in
both runs, 306.7 s of analysis in 3e9a5e1's and 425.2 s in aa6ad97's: the iterations cost
about a third more each. The same leak run at tt, run alone afterwards with nothing else on
the machine, took 824 s of analysis for its two records (197,886 and 194,324 iterations, as
before) against 617 s in 3e9a5e1's CI run and 796 s in aa6ad97's: the machine itself ran an
iteration about a third slower in the later runs, whatever ran beside them. At 3e9a5e1's speed
the run of 959ca36 would take about 170 CPU-minutes (215.5 scaled back by 28 %), over the
aim of 150 as 3e9a5e1's 155.9 already was. 3e9a5e1's run took 21.7 minutes and 155.9
CPU-minutes, and signoff/quota.toml alone on the same files 19.3 minutes and 143.7 CPU-minutes.
On a machine with 2 cores the run needs 80 to 110 minutes of CPU a core. Runs before: commit
6f72d79 (every block from its schematic), 23.2 minutes and 174.8 CPU-minutes; 441d5b3, 25.9
and 197.2; e007c4a, 25.0 and 189.8; a6e62ce, 30.5 and 233.2.

In 3e9a5e1's run the drawn blocks cost a run less than their schematics had, once Magic's netlists are reduced
(layout/reduce.py, doc/design-notes.md 29): Magic writes each unit finger and each shorted
dummy as a device of its own (450 devices in the cell and its load against 318), which took the
step bench at tt 80.4 s of analysis against 53.2 s on the schematics; merged into one device
per matched set, 57.0 s. The whole run's drop from 174.8 CPU-minutes shows in the gain, step
and leak benches (a sixth to a quarter fewer seconds each, tables below); the circuit changed
in the same commit (note 29), and which change saved the time is not analysed. The replicas
that give the linearity bench its headroom add two operating points after its transient.

The tables give ngspice's analysis seconds of each run in the CI runs of 959ca36 and 3e9a5e1,
one thread a run, written by `python3 -m quota.runcost build/signoff/quota` from the run logs; the noise and
stability decks print no such line and took about 50 to 70 s each in single-bench runs.

959ca36:

| bench | ff_hot | fs_cold | sf_cold | ss_cold | tt | tt samples | sum |
|---|---|---|---|---|---|---|---|
| drift |  |  |  |  |  | 586 (6 runs) | 586 |
| gain | 118 | 120 | 120 | 115 | 126 |  | 599 |
| gain2m | 167 | 143 | 142 | 152 | 176 |  | 780 |
| leak | 845 | 801 | 836 | 788 | 778 |  | 4049 |
| linearity | 518 | 593 | 593 | 561 | 525 |  | 2790 |
| offset |  |  |  |  |  | 978 (30 runs) | 978 |
| startup | 193 | 183 | 192 | 206 | 178 |  | 953 |
| step | 68 | 62 | 67 | 66 | 64 |  | 327 |
| supply |  |  |  |  | 44 |  | 44 |

Seconds of ngspice's analysis time a run; 185.1 minutes over the runs that report it. Not
counted (no rusage line): noise, stability, and the command benches (model 400 s of CPU at tt by
its own count, flow, logic, noise_schematic, rules).

3e9a5e1:

| bench | ff_hot | fs_cold | sf_cold | ss_cold | tt | tt samples | sum |
|---|---|---|---|---|---|---|---|
| drift |  |  |  |  |  | 466 (6 runs) | 466 |
| gain | 102 | 95 | 98 | 103 | 97 |  | 494 |
| gain2m | 113 | 110 | 109 | 101 | 102 |  | 536 |
| leak | 637 | 628 | 641 | 631 | 618 |  | 3155 |
| linearity | 420 | 454 | 443 | 419 | 406 |  | 2141 |
| noise | n/a | n/a | n/a | n/a | n/a |  | 0 |
| offset |  |  |  |  |  | 774 (30 runs) | 774 |
| stability | n/a | n/a | n/a | n/a | n/a |  | 0 |
| startup | 136 | 131 | 132 | 131 | 131 |  | 661 |
| step | 59 | 55 | 53 | 54 | 54 |  | 275 |
| supply |  |  |  |  | 38 |  | 38 |

Seconds of ngspice's analysis time a run; 142.3 minutes over the runs that report it.
No rusage line (not counted): noise and stability at every corner.

Earlier, commit 6f72d79 (every block from its schematic):

| bench | ff_hot | fs_cold | sf_cold | ss_cold | tt | tt samples | sum |
|---|---|---|---|---|---|---|---|
| drift |  |  |  |  |  | 455 (6 runs) | 455 |
| gain | 139 | 139 | 145 | 129 | 129 |  | 682 |
| gain2m | 114 | 109 | 110 | 107 | 108 |  | 548 |
| leak | 745 | 733 | 748 | 745 | 740 |  | 3711 |
| linearity | 477 | 409 | 427 | 452 | 484 |  | 2249 |
| noise | n/a | n/a | n/a | n/a | n/a |  | 0 |
| offset |  |  |  |  |  | 796 (30 runs) | 796 |
| stability | n/a | n/a | n/a | n/a | n/a |  | 0 |
| startup | 140 | 135 | 136 | 138 | 134 |  | 684 |
| step | 79 | 72 | 73 | 79 | 73 |  | 375 |
| supply |  |  |  |  | 36 |  | 36 |

6f72d79's run took 5.06 million Newton iterations, as many as 441d5b3's, at 1.88 ms of CPU an
iteration against 2.13: the sum moves by a tenth from run to run with the time an iteration
takes on the machine.

The leak and linearity benches are 63 % of the total: their records are as long as their rows
define them (two runs of 60 clocks, and 73 clocks), at about 5 to 6 s of CPU a clock for the
cell and the next cell's input stage. ngspice needs about 900 time points a clock, set by the
clock drives' edges (a deck of quota_clk alone needs as many), about 3.5 Newton iterations a
point and about 1.9 to 2.1 ms of CPU an iteration, most of it the evaluation of the kit's transistor
model for each of the cell's and the load's devices. 441d5b3's run took 5.06 million
iterations against 5.59 million in a6e62ce's, and 2.13 ms an iteration against 2.29 (the
time an iteration varies by about 15 % from bench to bench with what else runs).

The levers taken and their effect are in doc/design-notes.md, notes 15, 20 and 22. Looser
time-step tolerances (trtol, chgtol) would cut a fifth to a half of the iterations, but with
them the kit's model returns NaN at clock edges and runs stop (note 22: the whole run with
trtol 15 lost 17 simulations). Note 25 gives a third round, none of it kept: a clock
block with fewer gate levels (no fewer points), the KLU solver and looser charge
tolerance (runs stop at phase edges), and the effect of what else runs on the machine (a
run eight at a time counts about a fifth more CPU than the same run alone).
