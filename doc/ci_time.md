# CI time: runs and seconds of each bench

Measured on 2026-12-22 on the development machine (8 cores as `nproc` reports), with `time` around
`signoff sim signoff/uwb_tx.toml BENCH --corner tt` for one corner, and around the whole
`signoff run signoff/uwb_tx.toml` (five corners, benches in parallel). Seconds are wall-clock; CPU
seconds are the user time. The CI machine may have fewer cores: the CPU column is what a single
core would need.

| bench | ngspice runs at one corner | wall at tt (s) | whole run: corners x runs | note |
|---|---|---|---|---|
| pulse | 4 (3 trim-search runs of 4 ns at 2 ps steps, one run of 760 ns at 10 ps steps) | 218 | 5 x 4 | the longest; one ngspice at a time |
| modes | 3 (400 ns each at 10 ps steps) | 276 | 5 x 3 | |
| spread | 30 (4 ns each, fixed-seed mismatch samples, tt only) | 43 (283 CPU) | 1 x 30 | |
| startup | 1 (two transients: 1.2 us and 105 us) | 17 | 5 x 1 | |
| delay | 1 (4 ns) | 8 | 5 x 1 | |

Whole `signoff run signoff/uwb_tx.toml`: 9 min 5 s wall, 51 min 25 s CPU (run of 2026-12-22,
16:49 to 16:58). On 2 cores that is about 26 minutes plus pytest (about 20 s), inside the 30-minute
aim; the CI log of each landing prints `make test`'s own time (`CI: make test took ... s`).

`.ci/run` on a clean clone with an empty HOME (2026-12-22, 17:17 to 17:28): 10 min 39 s wall,
59 min CPU; `make test` took 638 s of it (pytest 18 s, the whole `signoff run` 617 s of spec checks).

Outside CI (make targets): `make trim-sweep` runs the delay bench for 8 codes at 3 corners
(24 runs, one at a time): 3 min 34 s on 2026-12-22.
