# CI time: runs and seconds of each bench

From the whole `signoff run signoff/uwb_tx.toml` of 2026-12-22 (23:26 to 23:41) on the development
machine (8 cores as `nproc` reports; signoff runs the benches and corners in parallel). The
seconds of a bench at a corner are the span of the file times in its run folder (first file
written to last), wall-clock while the other benches ran beside it; a crossings run outside CI
shared the machine at lower priority for part of the time.

| bench | ngspice runs at one corner | seconds at each corner (tt, slow_cold, slow_hot, fast_cold, fast_hot) | note |
|---|---|---|---|
| pulse | 4 or 5 (3 or 4 trim-search runs that power up for 350 ns, then one 760 ns run at 10 ps steps) | 297, 303, 313, 314, 299 | |
| modes | 3 (400 and 260 ns at 10 ps steps) | 328, 318, 327, 317, 317 | |
| delay | 8 (codes 0 to 7; each powers up for 350 ns, then 5 ns at 2 ps steps) | 90, 88, 85, 100, 92 | rerun at every corner by planted fault 2 |
| drift | 15 (codes 0, 4, 7 at five supply and temperature points) | 153, 149, 154, 155, 156 | |
| startup | 1 (1.2 us and 105 us transients) | 27, 26, 24, 36, 68 | rerun at every corner by planted fault 1 |
| rail | 1 (1.6 us transient and two AC runs) | 8, 8, 6, 6, 7 | |
| spread | 30 samples at tt (power-up, then 3 ns at 2 ps steps) | 84 for all 30 | |

Whole run: 15 min 32 s wall, 83 min 11 s CPU (user); the spec check 766 s and the faults check
166 s of it. On a 2-core machine that is about 45 minutes, over the 30-minute aim; on this
machine's 8 cores it is inside it. The CI log of each landing prints `make test`'s own time
(`CI: make test took ... s`). `.ci/run` on a clean clone with an empty HOME (2026-12-22, 23:44 to
00:00, beside the crossings run at lower priority): exit 0, SIGNOFF OPEN, 15 min 25 s wall, 83 min
CPU; `make test` took 923 s of it (pytest 156 passed in 18 s).

Outside CI (make targets): `make trim-sweep` runs the delay bench at three processes, one after
the other (about 5 minutes alone); `make crossings` runs four benches at seven crossings, two
crossings at a time (about 30 minutes alone).
