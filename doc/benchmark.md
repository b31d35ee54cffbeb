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

## Sequential cells

`bidex bench` times whatever cells its list holds, so with `cells.txt` it covers the five sequential cells, but a fresh bench of the whole list now takes hours and has not been run again. The cost change of the sequential cells was measured on the library of sg13g2_dfrbp_1 alone at typ, with every index point of its constraint tables:

```
bidex --build FRESH --jobs 1 library dfrbp1.txt --corner typ --constraints whole
```

Both runs went into empty build folders on this machine within the same hour, each pinned to a core of its own, while a release run used six other cores. For about twelve minutes of the overlap a test run shared both cores, so both ngspice times are somewhat high.

| commit | decks | constraint searches | transients of the searches | constraint decks (s) | arc decks (s) | ngspice (s) |
|---|---|---|---|---|---|---|
| d049a0c, before the change | 136 | 108 | 14 a point, 2 where a pulse passes at its narrowest | 2,801 | 1,160 | 4,076 |
| 947342d, after it | 147 | 108 | 1,239 | 479 | 751 | 1,346 |

The whole library took 33 % of the former ngspice time. The constraint decks fell to 17 % and the arc decks to 65 %. Hidden edges, states, leakage and playback took about 115 s in both runs.
