# CI time: runs and seconds of each bench

From the whole `signoff run signoff/uwb_tx.toml` of 2026-12-23 (06:50 to 07:39, 48 min 39 s wall,
280 min of CPU) on the development machine (8 cores as `nproc` reports; signoff runs the benches
and corners in parallel). The seconds of a bench at a corner are the span of the file times in its
run folder (first file written to last), wall-clock while the other benches ran beside it; a trim
sweep (one bench at a time) and, for its first 30 minutes, a crossings run at the lowest priority
shared the machine.

| bench | ngspice runs at one corner | seconds at each corner (tt, slow_cold, slow_hot, fast_cold, fast_hot) | note |
|---|---|---|---|
| pulse | 4 or 5 (3 or 4 trim-search runs that power up for 350 ns and end 3 ns after the trigger at fine steps, then one 760 ns run at 10 ps steps) | 642, 593, 619, 616, 630 | |
| modes | 3 (400 and 260 ns at 10 ps steps) | 662, 650, 662, 616, 592 | |
| delay | 8 (codes 0 to 7; each powers up for 350 ns, then 5.5 ns at fine steps) | 469, 518, 489, 500, 481 | rerun at every corner by planted fault 2 |
| drift | 15 (codes 0, 4, 7 at five supply and temperature points) | 930, 934, 939, 889, 858 | |
| startup | 1 (1.2 us and 105 us transients) | 75, 75, 84, 80, 82 | rerun at every corner by planted fault 1 |
| rail | 1 (1.6 us transient and two AC runs) | 21, 17, 13, 13, 13 | |
| spread | 30 samples at tt (power-up, then 3.5 ns at fine steps) | 480 for all 30 | |

The spec check took 2170 s and the faults check 748 s of the whole run. The fine steps after a
trigger (the time-step control train of design review case 2: steps of 0.7 ps median, 2.1 ps at
most) are about 93 % of the points of a delay-bench run (slow_cold code 0: 6048 of 6468 points)
and made the delay, drift and spread benches five to six times longer than on 2026-12-22. A
breakpoint every 10 ps instead (a PWL source; steps of 5.3 ps at most) gave the same tap delays
within 0.25 ps on that run in 42 s against 61 s (three decks side by side); with one every 20 ps
a tap delay moved 0.9 ps. Not taken yet.

CI on a clean clone with an empty HOME: see the last section.

## CI on a clean clone

`.ci/run` on a clean clone of commit 2359ddd with an empty HOME (`env -i PATH=/usr/local/bin:/usr/bin:/bin
HOME=<empty folder> PDK_ROOT=$PDK_ROOT bash .ci/run`, 2026-12-23 07:40 to 08:20, nothing else running
on the machine): exit 0, SIGNOFF OPEN, 40 min 1 s wall; `make test` took 2394 s of it (pytest 156
passed in 18 s; spec check 1746 s, faults check 628 s). That is over the 30-minute aim on this
machine's 8 cores; the fine-step windows above are where the time goes.

Outside CI (make targets): `make trim-sweep` runs the delay bench at three processes, one after
the other (about 8 minutes each alone on this cut); `make crossings` runs four benches at seven
crossings, two crossings at a time (one crossing took 8 to 10 minutes at `-j 2`).
