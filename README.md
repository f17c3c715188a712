# enamel-burst: impulse-radio UWB transmitter macro on SKY130

enamel-burst is an impulse-radio ultra-wideband transmitter macro for a wearable vital-sign radar. Each
falling edge of TRIG fires one Gaussian-enveloped multicycle pulse near 4 GHz into a 100 ohm
differential antenna behind 200 fF pads and 1 nH bond wires, from one 1.62 to 1.98 V rail at -40 to
85 C. Five lobes of alternating sign, each one tap of a current-starved delay line long and weighted
by the size of its H-bridge cell, build the envelope (the multicycle pulse former). The macro is five
xschem leaf cells of SKY130 1.8 V transistors and kit passives under a hand-written SPICE top level;
there is no logic block.

State: fourth cut (the corners). The timing blocks run from a rail that gm_bias regulates (its
loop reworked: the rail's overshoot after the start-up boost is down from about 100 mV to at most
about 25 mV, and under 10 mV 350 ns after enable); the delay line has
standard-Vt switches on a shallow starve, flat over supply and temperature; the impulse former ends
each impulse against its own tap. The whole transmitter makes its five-lobe burst at the five
corners on the schematic, and every tap, trim step and code, drift, impulse and gate width,
overlap, rail and mode row holds there but one. What is not met yet (the mismatch spread, the
enabled idle current at fast_hot, the crossings outside CI, and the model, the driver's layout and
the datasheet) stands in `signoff/pending` with its figures; the results below name the run that
made them.

## Block diagram

```
 TRIG --50R--> [trig_det] --T0--> [delay_line: 5 taps of tau, cap trim] --T1..T5-----------+
 EN ---+-----> [trig_det] <--T5, RDY, VBN  ^ VBN, VBP          ^ TRIM[2:0]                |
       +-----> [gm_bias: constant-gm bias, rail regulator] --VBN, VBP, RDY, VDDT           |
               T0..T5, EN, RDY --> [impulse_former] --PU1..PU5--> [driver: five-stage predrivers,
                                                      leg logic, 5-cell H-bridge, 100 pF decoupling] --OUTP, OUTN
 timing blocks (trig_det, delay_line, impulse_former) on VDDT, about 1.50 V, regulated inside
 gm_bias from VDD, with 20 pF of their own decoupling; gm_bias and the driver on VDD.
```

One burst per falling TRIG edge: T0 falls, then T1..T5 fall one tap delay apart. Impulse k is
NOR(T(k-1), NAND(T(k), ok)), ok = EN and RDY; PU1..PU5 cross from the 1.5 V rail to the driver.
Odd impulses pull OUTP up, even ones OUTN; the driver turns a leg's pull-downs off while any of
its cells pulls it up (an OR of the cells' own first stages, through the same stages as the PU
path). At rest, and with EN low, every PU line is low and both legs of every cell sit at VSS.

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | one rail, 1.62 to 1.98 V |
| EN | in | 1: bias on, triggers accepted once the bias is ready (RDY, inside). 0: bias off, line reset to idle, bridge at rest. EN low while VDD ramps and at least 50 ns after it has settled (below) |
| TRIG | in | a falling edge fires one burst; idles high; edges 0.1 to 2 ns; low at least 3 ns; high at least 50 ns before each fall (a shorter high can lose or delay the next burst; below) |
| TRIM2..TRIM0 | in | static delay trim; code 4 (100) is the untrimmed default; a higher code gives a higher f0 |
| OUTP, OUTN | out | differential bridge outputs to the pads |

**EN at power-up.** Hold EN low while VDD ramps and for at least 50 ns after VDD has settled.
- Raised 50 ns after a 2 ns or a 1 us ramp, EN gives five lobes 300 ns later at every corner, at
  0.99 to 1.03 of the swing of a burst 300 ns after that.
- After a supply step, EN raised 10 ns later fails at slow_cold: a 10 MHz train from 400 ns after EN
  loses its second and fourth triggers. Raised 50 ns later, it fires every trigger.
- EN held high through the ramp is shown to start only with a 100 us ramp (row startup_ramp). After
  a 1 us or faster ramp, triggers are lost for microseconds, even with RDY already high.
- With EN tied to VDD through 1 kohm and a 2 ns ramp, a trigger 300 ns later fires nothing at any
  corner. RDY rises 377 to 689 ns after the ramp.
- With EN tied high, at fast_cold a trigger 1 us after the ramp fires nothing, with RDY high. At
  slow_cold it fires at a 2.85 GHz peak, out of band.
- With EN tied high and a 1 us ramp, a trigger 300 ns later fires nothing at tt, where RDY has been
  high for 63 ns. It also fires nothing at slow_cold.
- With EN tied high, triggers 3 us after the ramp fire normally: five lobes, peak 3.92 to 4.08 GHz.

**TRIG's high time.** Keep TRIG high for at least 50 ns before each fall. A shorter high can lose or
delay the next burst (design review R22; pending: trigger_rate).
- A 10 MHz train (50 ns low, 50 ns high, eight falls) fires every trigger at all five corners.
- A 3 ns low fires the same burst as a 20 ns low at tt, slow_cold and fast_hot.
- A fall 3 ns after TRIG starts to rise fires late: 4.7 ns at tt, 7.9 at slow_cold, 3.1 at
  fast_hot.
- Ten falls at 3 ns low and 3 ns high fire five bursts at tt. Every second fall fires nothing.

The figures above come from scratch decks of the whole macro on the schematic, run on 2026-12-24.
Each deck had the package load, TRIG through 50 ohm with 0.5 ns edges, and the corner's calibrated
trim code. A supply ramp or step starts with every node at 0 V; the other decks start, like the
benches, from an operating point with EN low.

## Results (schematic, five corners)

Every figure below is from the schematic (no block is drawn yet), from the whole `signoff run
signoff/uwb_tx.toml` made by `.ci/run` on a clean clone of commit fe64865 on 2026-12-23 (14:09 to
14:41, SIGNOFF OPEN: 35 of 38 spec items, every failure on signoff/pending; faults 2 of 2). The table
is the output of `tools/results_table.py` on that run's `build/signoff/uwb_tx/spec/values.csv`; the
limits are the specification's (swing to model_swing and the stretch rows band_lo, band_hi,
energy_stretch) and the project's own (the rest). A dash is a row held at tt alone; "no value" a row
without a bench yet or a statistic (spread) printed under tt.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| swing | >= 0.8 V | 1.712 | 1.021 | 1.206 | 2.282 | 2.143 |
| peak | 3.4 to 4.6 GHz | 3.847 | 3.675 | 3.629 | 3.826 | 3.772 |
| spread | <= 0.016667 | 0.04473 | no value | no value | no value | no value |
| energy | <= 20 pJ | 15.05 | - | - | - | - |
| idle | <= 50 uA | 31.06 | - | - | - | - |
| first_pulse | >= 0.9 | 1.029 | 1.026 | 1.037 | 0.9934 | 1.014 |
| ringing | <= 10 % | 1.117e-05 | 6.476e-06 | 2.233e-05 | 4.981e-06 | 0.001233 |
| function_tt | 5 to 5 | 5 | - | - | - | - |
| function | 5 to 5 | 5 | 5 | 5 | 5 | 5 |
| startup_enable | <= 300 ns | 212.6 | 222.3 | 157.7 | 218.9 | 125.6 |
| startup_ramp | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 |
| model_swing | <= 10 % | no value | no value | no value | no value | no value |
| band_lo | >= 3.1 GHz (stretch) | 2.484 | 2.373 | 2.349 | 2.467 | 2.452 |
| band_hi | <= 10.6 GHz (stretch) | 5.318 | 5.092 | 5.047 | 5.27 | 5.203 |
| energy_stretch | <= 12 pJ (stretch) | 15.05 | - | - | - | - |
| tap_skew | <= 4 % | 2.49 | 3.074 | 2.653 | 2.345 | 2.279 |
| tap_skew_codes | <= 4 % | 3.217 | 3.997 | 3.317 | 3.173 | 2.415 |
| trim_step_min | >= 5 % | 5.171 | 5.033 | 5.155 | 5.241 | 5.305 |
| trim_step_max | <= 8 % | 7.575 | 7.525 | 7.522 | 7.565 | 7.528 |
| trim_code_low | >= 1 | 4 | 6 | 6 | 1 | 1 |
| trim_code_high | <= 6 | 4 | 6 | 6 | 1 | 1 |
| supply_drift | <= 5 % | 3.51 | 4.365 | 4.365 | 2.948 | 2.948 |
| temp_drift | <= 4 % | 1.422 | 1.737 | 1.737 | 2.911 | 2.911 |
| impulse_width | <= 5 ps | 3.053 | - | - | - | - |
| gate_swing | >= 90 % | 102.9 | 104.8 | 103.3 | 102.4 | 101.8 |
| gate_width | <= 10 % | 1.032 | 5.486 | 3.49 | 9.75 | 6.011 |
| leg_overlap | <= 10 ps | 0 | 1.8 | 0 | 0 | 0 |
| rail_stability | >= 45 deg | 87.6 | 103.7 | 94.17 | 87.3 | 88.19 |
| rail_level | 1.45 to 1.55 V | 1.513 | 1.539 | 1.492 | 1.528 | 1.498 |
| rail_droop | <= 40 mV | 26.72 | 21.05 | 17.64 | 38.44 | 32.8 |
| mode_en_rise_trig_high | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_slow_edge | 5 to 5 | 5 | 5 | 5 | 5 | 5 |
| mode_en_fall_trig_low | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_en_fall_trig_low_current | <= 20 uA | 0.2597 | 0.2152 | 0.2394 | 0.4842 | 17.17 |
| mode_en_rise_trig_low | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_en_fall_mid | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_en_fall_mid_current | <= 20 uA | 0.2887 | 0.1976 | 0.218 | 0.2832 | 17.19 |
| mode_trig20 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_trig50 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_trig150 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_early_current | <= 50 uA | 36.54 | 46.07 | 34.97 | 38.98 | 65.03 |

Netlists judged: schematic.

Met at every corner: swing, peak, first pulse, ringing, function, start-up, the tap skew, trim
steps, trim codes (4 at tt, 6 at ss, 1 at ff: no code to spare) and drift, impulse width, gate swing,
gate width and leg overlap, the rail's loop, level and droop, and every mode row but the current
after early triggers at fast_hot. Open, with their figures and reasons in `signoff/pending`: the
mismatch spread (4.47 %, met by the first cut; the rail's mismatch budget in doc/failures.md), the current after early triggers at fast_hot
(65.0 uA, the enabled idle current there), and the model, the driver's layout and the datasheet.
The crossings outside CI (`make crossings` on this cut, doc/crossings.md) make five good lobes at
every crossing but miss the rail level at three crossings (its reference follows the process),
the regulator's headroom at ss with res and cap low, a trim step, a tap skew, gate widths, an
overlap, energy and idle at single crossings (signoff/pending, key crossings).

The figures are for isolated bursts: the pulse bench's three, 150 ns apart after EN. Under a longer
train, the peak falls with the trigger rate as the timing rail sags (pending: trigger_rate).
- A 10 MHz train takes the peak below 3.4 GHz from the fifth burst at slow_hot and slow_cold. That
  fails the peak row there.
- Over eight bursts, the peak falls from 3.88 to 3.30 GHz at slow_hot and from 3.94 to 3.35 GHz at
  slow_cold.
- It stays in band at tt (4.11 to 3.58 GHz), fast_cold and fast_hot.

The train was TRIG 50 ns low and 50 ns high from 400 ns after EN, at the corner's calibrated code.
These figures come from scratch decks on the schematic, run on 2026-12-24.

![third burst at tt and its spectrum](doc/img/pulse_tt.png)

The plot is made by `tools/plot_pulse.py` (`make plots` runs it on a fresh `make sim`) from the tt
pulse waveform of the whole run above (schematic).

docs: doc/design_review.rst (review table), doc/failures.md, doc/crossings.md, doc/trim_sweep.md,
doc/ci_time.md (runs and seconds of each bench).

## Required tools

- `signoff`, the project's sign-off command (on PATH). Only its last line `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that all that failed is on the pending list.
- ngspice (45), xschem, the SKY130 kit under `$PDK_ROOT` (sky130A), GNU make, Python 3 with numpy,
  scipy and pytest.

## Commands

    make sim     the whole transmitter at typical, printing its figures (signoff sim ... pulse --corner tt)
    make test    pytest, then `signoff run` on each configuration in signoff/, then the pending list

Other targets: `make netlist` (leaf netlists from the schematics), `make trim-sweep` (tau at the 8
codes at three processes, 1.8 V and 27 C: doc/trim_sweep.md), `make crossings` (the benches at the
crossings outside CI: doc/crossings.md), `make break-measure` (break each measurement on a copy;
the tests must fail: doc/measurements.md), `make plots` (the README's plot; needs matplotlib).

## Where things are

- `xschem/`: the five leaf cells, each an xschem schematic edited as the cell's source, with the
  reason for each size beside its device (instance arrays for repeated units).
- `spice/uwb_tx.spice`: the hand-written top level.
- `benches/`: pulse, spread, startup, rail, delay, skew and drift (benches/delay.py), modes, and the
  package (pads, bonds, antenna).
- `measure/`: the measurements (Python, numpy and scipy), tested in `tests/`.
- `signoff/`: the configuration, the locked limits copy and the pending list; `crossings/`: the
  configuration of the crossings run outside CI.
- `tests/`: pytest of the measurements and bench logic (`tests/cases/`: the project's own inputs);
  `tests/faults/`: the planted faults, patches applied by signoff to a copy.
- `doc/`: design review table (design_review.rst), design failures, crossings, trim sweep,
  measurement break test, CI time, the plot.
