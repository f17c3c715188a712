# CI time: runs and seconds of each bench

## The benches' simulation work, cut (2026-12-23, afternoon)

`make test` took 2394 s on a clean clone before this cut (last section), over the 30-minute aim.
The benches now do less simulation for the same figures:

1. **Fine windows end where their events have ended.** The delay bench's transients ran 5 ns past
   the trigger at fine steps; the figures need the tap falls T0..T5 and, at code 4, the impulses
   and the driver's gates. On the delay bench's waveforms at 92cc0a1 (fine steps), T5 falls 2.29 ns
   after the trigger at slow_cold code 0 (1.94 ns at tt, 1.57 ns at fast_hot code 4), and the last
   gate (cell 5's) is back above half the rail 2.56 ns after it at slow_cold code 4 (1.86 ns at
   fast_hot). A transient that reads only the taps (delay codes other than 4, skew, drift) now ends
   3 ns after the trigger; the delay bench's code 4 ends 3.5 ns after it. No figure reads anything
   after that (the supply's ringing in the package goes on to about 4.4 ns). The spread bench and the pulse bench's trim
   search keep their end, 3 ns after the trigger: it is the end of the spectral window of their
   figure.
2. **A breakpoint every 8 ps instead of 4 ps** (benches/macro_run.py FINE_PS, benches/spread.sp),
   from the convergence check below.
3. **One ngspice run for the codes of one supply and temperature point.** ngspice spends about
   15 s setting the macro up before the first time step (the delay bench's deck at tt stopped right
   after setup: 15.0 s; run to 350.5 ns: 16.2 s), once a run. The delay bench now runs codes 0 to
   7 as eight transients of one ngspice run, and the drift bench codes 0, 4 and 7 at each of its
   five points (5 runs, not 15): only the trim sources are altered between transients, each
   transient starts from its own operating point at time 0 (EN low), and gives the same waveform
   as a run of its own (tt, codes 0 and 4 then 0 again: the same points and the same tap delays to
   0.0001 ps as separate runs).
4. **Saved nodes.** Transients that read only the taps save the taps, the timing rail and the die's
   VSS (8 columns, not 19). Its time is small and was not
   measured apart.
5. **Planted fault 2 reruns one transient.** The tap_skew row now reads `skew.tap_skew_pct` from
   the skew bench (`benches/delay.py skew`: the delay bench's code-4 run alone, taps only,
   printing d1..d5, tau_ps and tap_skew_pct). The delay bench keeps its other figures
   (tau_c0_ps..tau_c7_ps, the trim steps, tap_skew_max_pct over all codes, the impulse and gate
   figures at code 4).

Nothing else changed: the same analyses, stimuli, power-up span (350 ns), corners, samples, seeds
and rows; the pulse bench's 760 ns run, the modes, startup and rail benches are as before (their
decks are byte for byte the same).

### Seconds per bench

Each bench alone in one command, `signoff sim signoff/uwb_tx.toml BENCH --corner C -j 1 --out
<folder>` (with `--samples 30` at tt and `--samples 3` at slow_cold for spread), on the schematic,
timed by /usr/bin/time (wall seconds), at most two such commands side by side on a machine that
two other workers shared (load average 3 to 10). "Before" is commit 92cc0a1, "after" this cut.
Single runs: expect some 20 % of noise from the load (the skew bench took 30 s and 50 s at tt in
two runs of the same deck).

| bench | ngspice runs at one corner, after | before (s): tt, slow_cold, fast_hot | after (s): tt, slow_cold, fast_hot | after / before |
|---|---|---|---|---|
| delay | 1 run of 8 transients (codes 0 to 7; taps only but code 4; 3 or 3.5 ns past the trigger at fine steps) | 322, 337, 382 | 134, 136, 119 | 0.37 |
| skew | 1 (code 4, taps only) | (fault 2 reran the whole delay bench) | 50, 46, 26 | |
| drift | 5 runs of 3 transients (codes 0, 4, 7 at five points) | 754, 725, - | 254, 263, - | 0.35 |
| pulse | 4 or 5 (3 or 4 trim-search runs, then the 760 ns run at 10 ps steps, unchanged) | 474, 450, - | 384, 378, - | 0.82 (0.9 without the load's noise) |
| spread | 30 samples at tt, 3 at slow_cold | 897 (30), 94 (3), - | 591 (30), 59 (3), - | 0.65 |
| modes, startup, rail | unchanged | | | 1 |

Inside them: a delay-bench transient takes about 15 s after the shared setup (tt: 8 transients
in 134 s); a trim-search run 22 to 25 s against 35 to 38 s; a spread sample about 20 s against
30 s. The pulse bench's 760 ns run is unchanged (363 s before and 314 s after at tt: the load's
noise), so the pulse bench's real gain is its search, about 0.9 of before. The pulse and modes
benches are now the longest jobs and about two thirds of the spec check's simulation.

Planted fault 2 with the skew bench: on a patched copy (tests/faults/tap3_starve_size.patch, then
`make netlist`), `signoff sim signoff/uwb_tx.toml skew --corner C -j 1` took 23 to 28 s a corner,
against 322 to 382 s for the delay bench. It gives tap_skew_pct 4.25 % at tt, 5.28 at slow_cold,
5.23 at fast_cold (row missed, as the fault must), but 3.76 at slow_hot and 3.44 at fast_hot (row
met). The delay bench of 92cc0a1 reads the same there: its code-4 deck at 4 ps and 5 ns on the
patched cells gives 4.25, 5.28, 5.23, 3.74 and 3.44 %. The fault fails the row at three corners,
before as after; W=108 against 144 slows tap 3 less at 85 C.

### Breakpoint spacing

The delay bench's code-4 deck of 92cc0a1 run again with the spacing changed alone (ngspice on
the deck, one thread; every figure of the code-4 run, against the run at 4 ps):

| spacing | points (slow_cold) | taps and tau (ps) | tap skew (points) | impulse widths (ps) | gate widths (ps) | gate swing (points) | gate width error (points) | leg overlap (ps) |
|---|---|---|---|---|---|---|---|---|
| 2 ps | 9196 | 0.035 | 0.011 | 0.063 | 0.107 | 0.024 | 0.091 | 0 |
| 4 ps (before) | 4819 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 6 ps | 3371 | 0.014 | 0.006 | 0.131 | 0.121 | 0.030 | 0.121 | 0 |
| 8 ps (taken) | 2646 | 0.021 | 0.004 | 0.043 | 0.053 | 0.084 | 0.029 | 0 |
| 10 ps | 2219 | 0.031 | 0.005 | 0.125 | 0.127 | 0.134 | 0.075 | 0.1 |
| 12 ps | 1910 | 0.056 | 0.018 | 0.166 | 0.240 | 0.110 | 0.052 | 0.1 |

Largest difference over tt, slow_cold and fast_hot (12 ps at slow_cold and fast_hot only); the run
ends 3.5 ns after the trigger (the same figures to the last digit as the run to 5 ns at tt). The
runs scatter by about 0.1 ps in the widths at any spacing up to 10 ps (2 and 6 ps too); at 12 ps
a gate width moves 0.24 ps, and an earlier check at 20 ps moved a tap delay 0.9 ps. 8 ps stays as
close to 4 ps as 2 ps does, well inside the 0.3 ps and 0.2 points the bench change was held to.
Steps after the trigger at 8 ps: 1.3 to 1.4 ps median, 4.3 ps largest (4 ps: 0.7 and 2.1 ps).
The check covers the delay figures; the spread and trim-search peaks were compared bench against
bench (below). Not taken: starting the fine window 1 ns later (at the trigger's end, 0.6 ns
before T0 falls) saved another 20 % of the points and moved a gate swing 0.14 points.

### The figures, before and after

Every figure that the changed benches print, before (92cc0a1) and after, from the commands of the
table above (schematic): delay and skew at tt, slow_cold and fast_hot, drift, pulse and spread at
tt and slow_cold. Largest differences:

| bench | corners | largest difference, after - before |
|---|---|---|
| delay and skew | tt, slow_cold, fast_hot | tap delays and tau 0.02 ps; impulse widths 0.04 ps; gate widths 0.05 ps; percentages (skew, steps, gate swing, gate width error) 0.09 points; leg overlap 0 |
| drift | tt, slow_cold | 0.005 points |
| pulse | tt, slow_cold | search_peak_ghz 0.02 % (4.11503 to 4.11457 GHz at tt); same trim code (4, 6); every figure of the 760 ns run identical |
| spread | tt (30 samples), slow_cold (3) | peak_ghz 0.025 % at most; sigma/mean over 30 samples 4.4694 % before, 4.4731 % after |

### Estimate of `make test` (an estimate, not a run)

Not run whole (the machine is shared). The spec check scales with the benches' simulation: the
whole run of 06:50 (its per-bench seconds below, contended) summed 14900 bench-seconds (spread
counted as 30 samples of about 38 s). With each changed bench scaled by its after/before ratio
above (delay 0.37, drift 0.35, pulse 0.9, spread 0.65; slow_hot and fast_cold taken at the ratio
of the corners measured) and the skew bench added (5 x about 50 s), about 9900, 0.67 of before.
The clean-clone spec check took 1746 s, so about 1160 s now. The faults check took 628 s, most of
it the delay bench rerun by fault 2 (about 490 s a corner, contended); with the skew bench
(about 50 s) and fault 1's startup bench (about 80 s) it comes to about 190 s. With pytest (20 s)
and the netlists, `make test` comes to about 1370 s, some 23 minutes, against 40 before. The
longest single jobs are now the modes and pulse benches at one corner (about 600 s contended):
were one of them started last, the spec check could end up to about 500 s later, about 31
minutes in all; the run of 06:50 ended near its bench-seconds over the cores.

## The whole run of 2026-12-23 06:50 (before the cut)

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
a tap delay moved 0.9 ps. Taken since at 8 ps (above).

CI on a clean clone with an empty HOME, before the cut: see the last section.

## CI on a clean clone (before the cut)

`.ci/run` on a clean clone of commit 2359ddd with an empty HOME (`env -i PATH=/usr/local/bin:/usr/bin:/bin
HOME=<empty folder> PDK_ROOT=$PDK_ROOT bash .ci/run`, 2026-12-23 07:40 to 08:20, nothing else running
on the machine): exit 0, SIGNOFF OPEN, 40 min 1 s wall; `make test` took 2394 s of it (pytest 156
passed in 18 s; spec check 1746 s, faults check 628 s). That is over the 30-minute aim on this
machine's 8 cores; the fine-step windows above are where the time goes.

Outside CI (make targets): `make trim-sweep` runs the delay bench at three processes, one after
the other (about 8 minutes each alone on this cut); `make crossings` runs four benches at seven
crossings, two crossings at a time (one crossing took 8 to 10 minutes at `-j 2`).

### Clean-clone CI after the bench cut

`.ci/run` on a clean clone of commit fe64865 with an empty HOME (2026-12-23 14:09 to 14:41; two other
simulation jobs of two ngspice each shared the machine, load average 7 to 9): exit 0, SIGNOFF OPEN,
31 min 40 s wall (1900 s), `make test` 1892 s (spec check 1766 s, 35 of 38 items with every failure on
signoff/pending; faults check 110 s, 2 of 2). Over the 30-minute aim by under 2 minutes on a shared
machine; not repeated alone.

### What the shorter windows no longer see
The delay bench's driver figures (gate swing, gate width, leg overlap) now read the run up to
3.5 ns after the trigger (was 5 ns), and the tap-only runs (the other codes, skew, drift) up to 3 ns.
At the five corners the last tap falls at most 2.29 ns and the last gate pulse ends at most 2.56 ns
after the trigger (slow_cold, from the 5 ns runs of 92cc0a1, schematic). A gate dip or a leg overlap
later than 3.5 ns is no longer seen by these rows (the pulse bench's 760 ns run still holds the
ringing row). A tap that has not fallen, or a gate pulse that has not ended, inside the window
fails the bench (no figure), never a pass; at a slower crossing than slow_cold that can happen,
and `make crossings` has not been run on the shorter windows.

## Clean-clone CI of a01965d (2026-12-24): CPU minutes

`.ci/run` on a clean clone of commit a01965d, run as `env -i PATH=/usr/local/bin:/usr/bin:/bin
HOME=<empty folder> PDK_ROOT=/opt/pdk CI=true /usr/bin/time bash .ci/run`. It ran from 03:06 to 04:05
with nothing else on the machine. The machine has 8 cores, as `nproc` and `lscpu` report: AMD EPYC,
one thread a core.

Result: exit 0, SIGNOFF OPEN.
- pytest: 160 passed.
- Spec check: 35 of 38 items, every failure on signoff/pending. It took 3265 s.
- Faults check: 2 of 2, in 228 s.
- `make test` took 3519 s.

| wall | user | sys | CPU (user + sys) | budget |
|---|---|---|---|---|
| 3532 s (58.9 min) | 22696 s | 176 s | 381 min | 120 min |

**CI is over its CPU budget: 381 CPU minutes against 120, about 3.2 times over.** Its wall time of
58.9 minutes is also about twice the 30-minute aim. On a machine of 2 cores, this work would take over
the 120 minutes that CI gets. This stays open in signoff/pending under ci_cpu.

Per-bench seconds come from the span of the file times in each run folder (first to last), summed
over the corners. The run is single-threaded ngspice, with eight jobs on eight cores, so these spans
are about each bench's CPU.

| bench | tt, slow_cold, slow_hot, fast_cold, fast_hot (s) | sum (s) | share |
|---|---|---|---|
| pulse | 1376, 1348, 1372, 1355, 1339 | 6790 | 31 % |
| modes | 1233, 1199, 1216, 1117, 1102 | 5868 | 27 % |
| drift | 768, 790, 814, 774, 773 | 3919 | 18 % |
| delay | 398, 407, 431, 429, 381 | 2045 | 9 % |
| spread | 30 samples at tt, 50 to 70 s each | 1860 | 8 % |
| startup | 162, 144, 143, 196, 189 | 834 | 4 % |
| skew | 80, 93, 91, 96, 90 | 449 | 2 % |
| rail | 52, 32, 31, 31, 36 | 183 | 1 % |

The sum is 21968 s, or 366 minutes; the faults check, pytest and the netlists make up the rest.

Every bench here took about twice the seconds recorded above for the cut of 2026-12-23, which were
measured on that session's machine. The benches themselves are the same. The pulse and modes benches
are now 58 % of the CPU. Their runs at a 10 ps step throughout are pulse's 760 ns run and modes' 400
and 260 ns runs. Those runs are where a cut would start. No bench was changed this time.
