# Run cost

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
