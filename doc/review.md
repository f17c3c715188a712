# Review table

The project's own record of the design review of the plan (findings R1 to R10, described in the
architecture, section "Blocks" onward, and in the design review of the plan) and of the cases of the
second review. One line per finding: what was built for it and the test or run that shows it handled,
or why it is still open (and then it stands in `signoff/pending`). "Run" names the command that was
run; every figure is from the schematic. Runs were made on 2026-12-22.

## First review (R1 to R10)

| id | finding | built | shown by | state |
|---|---|---|---|---|
| R1 | trim law, range and residual do not close | capacitive trim: binary-weighted units (1, 2, 4) of an nfet gate capacitor on every stage output, switched by a local trim line; the starve devices are the same at every code | `make trim-sweep` (docs/trim_sweep.md, 2026-12-22: tau falls monotonically with the code at tt, slow_hot and fast_cold, steps 3.3 to 6.2 %) | built; the step is under its 5 % floor at most codes and the range does not cover the corners (pending: trim_range) |
| R2 | trim search at the wrong passive corner, or at the corner's V and T | the pulse bench builds its search deck from $SIGNOFF_HEADER with only .temp and vdd rewritten, prints search_temp_c and search_vdd, and exits non-zero unless 27 C and 1.8 V | tests/test_deck.py (a res-high header keeps its res-high line); pulse at tt printed search_temp_c = 27, search_vdd = 1.8 | handled |
| R3 | swing at slow_hot near 0.8 V | unit PMOS W = 12 um, peak cell 6 units | whole `signoff run`: 1.80 Vpp at tt, 0.080 Vpp at slow_hot | open: the ss bursts fail (pending: swing; docs/failures.md) |
| R4 | burst charge through the bond wires, and a second trigger | 60 x 1.7 pF MOS decoupling in the driver (about 100 pF); timing blocks on vddt (30 ohm, 20 pF); trig_det lock-out until T5 falls | whole `signoff run`, pulse at tt: vdd_min_mv = 1756.7 (dip 43 mV); modes at tt: lobes_slow_edge = 5 with 2 ns TRIG edges | handled at tt |
| R5 | enable edges and early triggers | ok = EN and RDY arms trig_det and is the third NOR input of every impulse; EN low resets every inner node of the line; RDY from a starve-current replica | modes at tt: every mode row met (no lobe on EN edges, 0 or 5 lobes for triggers 20, 50, 150 ns after EN, no stuck current) | handled at tt |
| R6 | start-up does not fit | EN one-shot boost in gm_bias (5 extra source and diode units on VBN, 16 on VBP, at the final current density, ended by a timer that tracks the bias); RDY only after the boost and once a starve replica passes about 60 % of a core copy; settle_ns taken on the starve current (replica of a starve unit) | whole `signoff run`: settle_ns 74 to 191 (slow_cold), ramp_ratio 1.000 at every corner | rows met at every corner; the 150 ns budget is missed at slow_cold (191 ns) and slow_hot (156 ns) |
| R7 | mismatch split over its target | starve devices of 35 um2 (nfet W=70 L=0.5) and 70 um2 (pfet W=140 L=0.5) | whole `signoff run`: spread sigma/mean 1.32 % over 30 seeds at tt (limit 1.667 %) | row met; the split itself is open: gm_bias block runs gave about 12 % sigma of the starve current from its core (pending: gm_bias_mismatch) |
| R8 | planted fault 1 would not fail the idle row | not built: the fault (a start-up device off its net) is to fail startup_ramp | - | pending (fault_startup_open) |
| R9 | planted fault 2 would fail no check | the delay bench prints each tap delay and tap_skew_pct, held by the project row tap_skew (<= 4 %) | whole `signoff run`: tap_skew_pct 1.5 % at tt, at most 2.8 % over the five corners; the fault itself is not built | row built; fault pending (fault_tap_skew) |
| R10 | CI time does not close | one pulse bench per corner (bisection, 3 to 4 short runs, one long run) | docs/ci_time.md (runs and seconds per bench) | recorded |

## Second review (cases found by reading the plan)

| case | finding | what was done | shown by | state |
|---|---|---|---|---|
| 1 | the ringing window stopped at TRIG's rising edge, so output after it could escape both the ringing and the lobe rows | ring_pct now ends at the next falling TRIG edge; lobes counts every separate excursion above 10 % of either sign; the pulse bench holds TRIG low 20 ns, so its rising edge lies inside the window | tests/test_measure.py (a late lobe after the rising edge raises ring_pct and the lobe count); whole `signoff run`, pulse at tt: ring_pct below 0.0001 %, lobes = 5, with TRIG rising 20 ns after its fall inside the window | fixed |
