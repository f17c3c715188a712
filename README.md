# enamel-burst: impulse-radio UWB transmitter macro on SKY130

enamel-burst is an impulse-radio ultra-wideband transmitter macro for a wearable vital-sign radar. Each
falling edge of TRIG fires one Gaussian-enveloped multicycle pulse near 4 GHz into a 100 ohm
differential antenna behind 200 fF pads and 1 nH bond wires, from one 1.62 to 1.98 V rail at -40 to
85 C. Five lobes of alternating sign, each one tap of a current-starved delay line long and weighted
by the size of its H-bridge cell, build the envelope (the multicycle pulse former). The macro is five
xschem leaf cells of SKY130 1.8 V transistors and kit passives under a hand-written SPICE top level;
there is no logic block.

State: third cut (the corners). The timing blocks run from a rail that gm_bias regulates; the
delay line has standard-Vt switches on a shallow starve, flat over supply and temperature; the whole
transmitter makes its five-lobe burst at the five corners on the schematic, and every tap, trim
step, drift, overlap and rail-loop row holds there. What is not met yet (the mismatch spread, the
fast corners' trim code, the impulse width at tt, the gate width at fast_cold, the current after
early triggers at slow_cold and fast_hot, and the model, layout and datasheet) stands in
`signoff/pending` with its figures; the results below name the run that made them.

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
| EN | in | 1: bias on, triggers accepted once the bias is ready (RDY, inside). 0: bias off, line reset to idle, bridge at rest |
| TRIG | in | a falling edge fires one burst; idles high; edges 0.1 to 2 ns, low and high at least 3 ns |
| TRIM2..TRIM0 | in | static delay trim; code 4 (100) is the untrimmed default; a higher code gives a higher f0 |
| OUTP, OUTN | out | differential bridge outputs to the pads |

## Results (schematic, five corners)

Every figure below is from the schematic (no block is drawn yet), from the whole `signoff run
signoff/uwb_tx.toml` made on 2026-12-23 (02:26 to 03:06; it ended SIGNOFF FAIL because the pending
list was rewritten from it afterwards). The table is the output of `tools/results_table.py` on that
run's `build/signoff/uwb_tx/spec/values.csv`; the limits are the specification's (swing to
model_swing and the stretch rows band_lo, band_hi, energy_stretch) and the project's own (the
rest). A dash is a row held at tt alone; "no value" a row without a bench yet or a statistic
(spread) printed under tt.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| swing | >= 0.8 V | 1.638 | 1.037 | 1.202 | 2.113 | 2.043 |
| peak | 3.4 to 4.6 GHz | 3.686 | 3.591 | 3.514 | 3.752 | 3.694 |
| spread | <= 0.016667 | 0.04596 | no value | no value | no value | no value |
| energy | <= 20 pJ | 15.24 | - | - | - | - |
| idle | <= 50 uA | 35.03 | - | - | - | - |
| first_pulse | >= 0.9 | 1.057 | 1.039 | 0.9398 | 0.994 | 1.018 |
| ringing | <= 10 % | 1.033e-05 | 5.978e-06 | 2.03e-05 | 4.761e-06 | 0.001088 |
| function_tt | 5 to 5 | 5 | - | - | - | - |
| function | 5 to 5 | 5 | 5 | 5 | 5 | 5 |
| startup_enable | <= 300 ns | 207.8 | 235.8 | 169.9 | 255.2 | 130.8 |
| startup_ramp | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 |
| model_swing | <= 10 % | no value | no value | no value | no value | no value |
| band_lo | >= 3.1 GHz (stretch) | 2.346 | 2.274 | 2.238 | 2.395 | 2.37 |
| band_hi | <= 10.6 GHz (stretch) | 5.132 | 5.027 | 4.912 | 5.207 | 5.127 |
| energy_stretch | <= 12 pJ (stretch) | 15.24 | - | - | - | - |
| tap_skew | <= 4 % | 2.392 | 2.977 | 2.52 | 2.328 | 2.278 |
| tap_skew_codes | <= 4 % | 3.111 | 3.847 | 3.173 | 3.112 | 2.362 |
| trim_step_min | >= 5 % | 5.205 | 5.062 | 5.127 | 5.202 | 5.164 |
| trim_step_max | <= 8 % | 7.734 | 7.621 | 7.588 | 7.687 | 7.585 |
| trim_code_low | >= 1 | 3 | 5 | 5 | 0 | 0 |
| trim_code_high | <= 6 | 3 | 5 | 5 | 0 | 0 |
| supply_drift | <= 5 % | 3.271 | 4.725 | 4.725 | 2.296 | 2.296 |
| temp_drift | <= 4 % | 0.882 | 1.322 | 1.322 | 2.46 | 2.46 |
| impulse_width | <= 5 ps | 7.272 | - | - | - | - |
| gate_swing | >= 90 % | 103 | 105.3 | 103.5 | 102.5 | 101.8 |
| gate_width | <= 10 % | 4.665 | 8.372 | 7.777 | 13.6 | 9.216 |
| leg_overlap | <= 10 ps | 0 | 0.5 | 1.3 | 0 | 0 |
| rail_stability | >= 45 deg | 77.97 | 94.17 | 83.89 | 77.69 | 78.18 |
| rail_level | 1.45 to 1.55 V | 1.514 | 1.542 | 1.492 | 1.53 | 1.5 |
| rail_droop | <= 40 mV | 26.67 | 21 | 17.61 | 38.38 | 32.75 |
| mode_en_rise_trig_high | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_slow_edge | 5 to 5 | 5 | 5 | 5 | 5 | 5 |
| mode_en_fall_trig_low | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_en_fall_trig_low_current | <= 20 uA | 0.4171 | 0.4646 | 0.4091 | 0.7095 | 15.84 |
| mode_en_rise_trig_low | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_en_fall_mid | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_en_fall_mid_current | <= 20 uA | 0.4247 | 0.3473 | 0.3271 | 0.4168 | 15.85 |
| mode_trig20 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_trig50 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_trig150 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_early_current | <= 50 uA | 38.01 | 118 | 36.81 | 41.16 | 65.21 |

Netlists judged: schematic.

Met at every corner: swing, peak, first pulse, ringing, function, start-up, the tap skew, trim
steps and drift, gate swing and leg overlap, the rail's loop, level and droop, and every mode row
but the current after early triggers. Open, with their figures and reasons in `signoff/pending`: the
mismatch spread (4.6 %, met by the first cut), the trim code at the fast corners (the search runs
while the rail still settles from its start-up overshoot), the impulse width at tt, the gate width
at fast_cold, the current after early triggers at slow_cold and fast_hot, and the model, the
driver's layout and the datasheet. The crossings run outside CI (doc/crossings.md) was made on the
previous cut and not rerun.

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
- `benches/`: pulse, spread, startup, rail, delay and drift (benches/delay.py), modes, and the
  package (pads, bonds, antenna).
- `measure/`: the measurements (Python, numpy and scipy), tested in `tests/`.
- `signoff/`: the configuration, the locked limits copy and the pending list; `crossings/`: the
  configuration of the crossings run outside CI.
- `tests/`: pytest of the measurements and bench logic (`tests/cases/`: the project's own inputs);
  `tests/faults/`: the planted faults, patches applied by signoff to a copy.
- `doc/`: design review table (design_review.rst), design failures, crossings, trim sweep,
  measurement break test, CI time, the plot.
