# Run cost

The whole `signoff run signoff/quota.toml` inside `.ci/run` on a clean clone of commit
a6e62ce (8 cores, schematic) took 30.5 minutes of wall time and 233.2 CPU-minutes summed
over signoff and every simulation it waited for (`make test` prints both). The aims are 35
minutes on 8 cores, met, and 150 CPU-minutes, missed: the aim stays open in signoff/pending.
On a machine with 2 cores the same run needs about two hours, the whole of CI's limit.

The table gives ngspice's analysis seconds of each run in that same run, one thread a run,
written by `python3 -m quota.runcost build/signoff/quota` from the run logs; the noise and
stability decks print no such line and took about 50 to 70 s each in single-bench runs.

| bench | ff_hot | fs_cold | sf_cold | ss_cold | tt | tt samples | sum |
|---|---|---|---|---|---|---|---|
| drift |  |  |  |  |  | 664 (6 runs) | 664 |
| gain | 135 | 153 | 145 | 135 | 147 |  | 716 |
| gain2m | 148 | 156 | 155 | 146 | 150 |  | 755 |
| leak | 839 | 853 | 893 | 812 | 817 |  | 4215 |
| linearity | 548 | 679 | 671 | 538 | 570 |  | 3005 |
| noise | n/a | n/a | n/a | n/a | n/a |  | 0 |
| offset |  |  |  |  |  | 2068 (30 runs) | 2068 |
| stability | n/a | n/a | n/a | n/a | n/a |  | 0 |
| startup | 195 | 194 | 191 | 207 | 197 |  | 983 |
| step | 70 | 71 | 73 | 69 | 73 |  | 356 |
| supply |  |  |  |  | 52 |  | 52 |

Seconds of ngspice's analysis time a run; 213.5 minutes over the runs that report it.
No rusage line (not counted): noise/ff_hot, noise/fs_cold, noise/sf_cold, noise/ss_cold, noise/tt, stability/ff_hot, stability/fs_cold, stability/sf_cold, stability/ss_cold, stability/tt.

The leak and linearity benches are 60 % of the total: their records are as long as their rows
define them (two runs of 60 clocks, and 82 clocks), at about 7 s of CPU a simulated
microsecond for the cell and the next cell's input stage. The levers taken so far and their
effect are in doc/design-notes.md, notes 15 and 20. What is left to try: fewer devices in
the load (the readers alone in place of stage A's whole blocks), and the offset record at
the six zero-input clocks of its definition.
