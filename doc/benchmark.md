# Benchmark

Written by `bidex bench cells.txt --jobs 6` at commit f856e23 with local changes, on a machine of 8 cores, 2026-12-22.

The machine has 8 cores. Each step ran as its own process, first into an empty build folder and then again into the same folder, where every deck came from the cache. CPU time is that of the process and all its ngspice runs; ngspice time is the sum of each run's wall time, one thread a run.

| step | build | wall (s) | CPU (s) | ngspice (s) | workers | pool efficiency | decks run | from the cache | model loads per deck | analyses per model load |
|---|---|---|---|---|---|---|---|---|---|---|
| bidex library | fresh | 579 | 3217 | 3202 | 6 | 92 % | 212 | 0 | 1.00 | 68.2 |
| bidex qa | fresh | 706 | 3198 | 3190 | 6 | 75 % | 380 | 0 | 1.00 | 22.5 |
| bidex library | cached | 9 | 9 | 0 | 6 | 0 % | 0 | 212 | none run | none run |
| bidex qa | cached | 6 | 6 | 0 | 6 | 0 % | 0 | 380 | none run | none run |

Pool efficiency is ngspice time over wall time times workers. The cache speed-up is the fresh build's wall time over the cached one's:

- bidex library: 66 times
- bidex qa: 121 times
