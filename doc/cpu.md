# Run cost

The whole `signoff run signoff/quota.toml` inside `.ci/run` on a clean clone of commit
441d5b3 (8 cores, schematic) took 25.9 minutes of wall time and 197.2 CPU-minutes summed
over signoff and every simulation it waited for (`make test` prints both). The aims are 35
minutes on 8 cores, met, and 150 CPU-minutes, missed: the aim stays open in signoff/pending.
On a machine with 2 cores the same run needs about 100 minutes of CPU a core, most of CI's
120 minutes. The run before (commit a6e62ce) took 30.5 minutes and 233.2 CPU-minutes. A second
clean-clone run, of commit e007c4a (the same cells, benches and configuration; documents and
pending rows changed), took 25.0 minutes and 189.8 CPU-minutes: the sum moves by a few
percent from run to run with the CPU time an iteration takes.

The table gives ngspice's analysis seconds of each run in that same run, one thread a run,
written by `python3 -m quota.runcost build/signoff/quota` from the run logs; the noise and
stability decks print no such line and took about 50 to 70 s each in single-bench runs.

| bench | ff_hot | fs_cold | sf_cold | ss_cold | tt | tt samples | sum |
|---|---|---|---|---|---|---|---|
| drift |  |  |  |  |  | 474 (6 runs) | 474 |
| gain | 152 | 151 | 140 | 137 | 150 |  | 731 |
| gain2m | 115 | 112 | 117 | 120 | 124 |  | 587 |
| leak | 867 | 829 | 863 | 867 | 850 |  | 4276 |
| linearity | 528 | 505 | 511 | 527 | 543 |  | 2613 |
| noise | n/a | n/a | n/a | n/a | n/a |  | 0 |
| offset |  |  |  |  |  | 921 (30 runs) | 921 |
| stability | n/a | n/a | n/a | n/a | n/a |  | 0 |
| startup | 145 | 149 | 148 | 146 | 146 |  | 734 |
| step | 80 | 83 | 83 | 82 | 76 |  | 403 |
| supply |  |  |  |  | 37 |  | 37 |

Seconds of ngspice's analysis time a run; 179.6 minutes over the runs that report it.
No rusage line (not counted): noise/ff_hot, noise/fs_cold, noise/sf_cold, noise/ss_cold, noise/tt, stability/ff_hot, stability/fs_cold, stability/sf_cold, stability/ss_cold, stability/tt.

The leak and linearity benches are 64 % of the total: their records are as long as their rows
define them (two runs of 60 clocks, and 73 clocks), at about 6 s of CPU a clock for the cell
and the next cell's input stage. ngspice needs about 900 time points a clock, set by the
clock drives' edges (a deck of quota_clk alone needs as many), about 3.5 Newton iterations a
point and about 2.1 ms of CPU an iteration, most of it the evaluation of the kit's transistor
model for each of the cell's and the load's devices. Over the whole run: 5.06 million
iterations against 5.59 million in the run before, and 2.13 ms an iteration against 2.29 (the
time an iteration varies by about 15 % from bench to bench with what else runs).

The levers taken and their effect are in doc/design-notes.md, notes 15, 20 and 22. Looser
time-step tolerances (trtol, chgtol) would cut a fifth to a half of the iterations, but with
them the kit's model returns NaN at clock edges and runs stop (note 22: the whole run with
trtol 15 lost 17 simulations). Note 25 gives a third round, none of it kept: a clock
block with fewer gate levels (no fewer points), the KLU solver and looser charge
tolerance (runs stop at phase edges), and the effect of what else runs on the machine (a
run eight at a time counts about a fifth more CPU than the same run alone).
