# enamel-burst: impulse-radio UWB transmitter macro on SKY130

enamel-burst is an impulse-radio ultra-wideband transmitter macro for a wearable vital-sign radar. Each
falling edge of TRIG fires one Gaussian-enveloped multicycle pulse near 4 GHz into a 100 ohm
differential antenna behind 200 fF pads and 1 nH bond wires, from one 1.62 to 1.98 V rail at -40 to
85 C. Five lobes of alternating sign, each one tap of a current-starved delay line long and weighted
by the size of its H-bridge cell, build the envelope (the multicycle pulse former). The macro is five
xschem leaf cells of SKY130 1.8 V transistors and kit passives under a hand-written SPICE top level;
there is no logic block.

State: second cut (the corners). The timing blocks now run from a rail that gm_bias regulates,
and the impulse path was rebuilt for the slow and fast corners; the whole transmitter makes its
five-lobe burst at the five corners on the schematic. What is not met yet (the mismatch spread,
the drift and trim rows, idle current at the fast corner, and the model, layout and datasheet)
stands in `signoff/pending` with its figures; the results below name the run that made them.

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
signoff/uwb_tx.toml` made on 2026-12-22 (23:26 to 23:41; it ended SIGNOFF FAIL because the pending list was rewritten from it
afterwards; the rail_stability figure at fast_hot is from `signoff sim
signoff/uwb_tx.toml rail --corner fast_hot` after the rail bench's phase reading was mended, the
other corners' rail figures are unchanged by that). The table is the output of
`tools/results_table.py` on that run's `build/signoff/uwb_tx/spec/values.csv`; the limits are the
specification's (swing to model_swing and the stretch rows band_lo, band_hi, energy_stretch) and the
project's own (the rest). A dash is a row held at tt alone; "no value" a row without a bench yet
or a statistic (spread) printed under tt.

| row | limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| swing | >= 0.8 V | 1.697 | 0.9788 | 1.227 | 2.096 | 2.078 |
| peak | 3.4 to 4.6 GHz | 3.868 | 3.738 | 3.696 | 3.976 | 3.883 |
| spread | <= 0.016667 | 0.06871 | no value | no value | no value | no value |
| energy | <= 20 pJ | 16.08 | - | - | - | - |
| idle | <= 50 uA | 35.14 | - | - | - | - |
| first_pulse | >= 0.9 | 1.017 | 1.044 | 0.9903 | 0.9996 | 0.9926 |
| ringing | <= 10 % | 1.03e-05 | 6.448e-06 | 1.979e-05 | 4.627e-06 | 0.001104 |
| function_tt | 5 to 5 | 5 | - | - | - | - |
| function | 5 to 5 | 5 | 5 | 5 | 5 | 5 |
| startup_enable | <= 300 ns | 126.4 | 208.1 | 141.9 | 167.5 | 85.37 |
| startup_ramp | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 |
| model_swing | <= 10 % | no value | no value | no value | no value | no value |
| band_lo | >= 3.1 GHz (stretch) | 2.487 | 2.375 | 2.381 | 2.549 | 2.518 |
| band_hi | <= 10.6 GHz (stretch) | 5.404 | 5.233 | 5.196 | 5.529 | 5.407 |
| energy_stretch | <= 12 pJ (stretch) | 16.08 | - | - | - | - |
| tap_skew | <= 4 % | 1.804 | 4.671 | 1.424 | 3.124 | 2.99 |
| tap_skew_codes | <= 4 % | 3.191 | 7.938 | 4.343 | 3.824 | 3.74 |
| trim_step_min | >= 5 % | 5.17 | 4.136 | 3.407 | 5.939 | 4.081 |
| trim_step_max | <= 8 % | 7.526 | 9.379 | 7.684 | 8.545 | 6.662 |
| trim_code_low | >= 1 | 5 | 7 | 7 | 3 | 3 |
| trim_code_high | <= 6 | 5 | 7 | 7 | 3 | 3 |
| supply_drift | <= 5 % | 5.079 | 5.903 | 5.903 | 3.374 | 3.374 |
| temp_drift | <= 4 % | 4.756 | 4.045 | 4.045 | 9.455 | 9.455 |
| impulse_width | <= 5 ps | 14.83 | - | - | - | - |
| gate_swing | >= 90 % | 101.9 | 104 | 102.5 | 101.4 | 101.4 |
| gate_width | <= 10 % | 10.86 | 13.52 | 12.02 | 10.87 | 6.92 |
| leg_overlap | <= 10 ps | 11.5 | 22.2 | 18.3 | 0 | 0 |
| rail_stability | >= 45 deg | 88.72 | 101.5 | 96.7 | 88.09 | -74.36 |
| rail_level | 1.45 to 1.55 V | 1.502 | 1.524 | 1.478 | 1.514 | 1.493 |
| rail_droop | <= 40 mV | 26.66 | 21 | 17.6 | 38.34 | 29.47 |
| mode_en_rise_trig_high | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_slow_edge | 5 to 5 | 5 | 5 | 5 | 5 | 5 |
| mode_en_fall_trig_low | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_en_fall_trig_low_current | <= 20 uA | 0.2094 | 0.2655 | 0.255 | 0.4931 | 15.65 |
| mode_en_rise_trig_low | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_en_fall_mid | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_en_fall_mid_current | <= 20 uA | 0.2526 | 0.1614 | 0.1797 | 0.1908 | 15.71 |
| mode_trig20 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_trig50 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_trig150 | <= 0 | 0 | 0 | 0 | 0 | 0 |
| mode_early_current | <= 50 uA | 56.86 | 44.17 | 45.13 | 39.4 | 111.6 |

Netlists judged: schematic.

Met at every corner: swing, peak, first pulse, ringing, function, start-up, the rail's level and
droop, and every mode row but the idle current after early triggers. Open, with their figures and
reasons in `signoff/pending`: the mismatch spread (6.9 %, met by the first cut), the tap skew at
slow_cold, the trim steps and landing codes, supply and temperature drift, the impulse and gate
widths and leg overlap at the slow corners, the idle current after a burst, the regulator's loop at
fast_hot, and the model, the driver's layout and the datasheet. The crossings run outside CI
(doc/crossings.md) fails at several crossings.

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
