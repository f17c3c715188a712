# enamel-burst: impulse-radio UWB transmitter macro on SKY130

enamel-burst is an impulse-radio ultra-wideband transmitter macro for a wearable vital-sign radar. Each
falling edge of TRIG fires one Gaussian-enveloped multicycle pulse near 4 GHz into a 100 ohm
differential antenna behind 200 fF pads and 1 nH bond wires, from one 1.62 to 1.98 V rail at -40 to
85 C. Five lobes of alternating sign, each one tap of a current-starved delay line long and weighted
by the size of its H-bridge cell, build the envelope (the multicycle pulse former). The macro is five
xschem leaf cells of SKY130 1.8 V transistors and kit passives under a hand-written SPICE top level;
there is no logic block.

State: first cut. The whole transmitter works at the typical corner on the schematic; corners,
mismatch, the real-number model and the driver's layout are open and listed in `signoff/pending`.

## Block diagram

```
 TRIG --50R--> [trig_det] --T0--> [delay_line: 5 taps of tau, cap trim] --T1..T5----------+
 EN ---+-----> [trig_det] <--T5, RDY       ^ VBN, VBP          ^ TRIM[2:0]              |
       +-----> [gm_bias] --VBN, VBP, RDY---+                                            |
               T0..T5, EN, RDY --> [impulse_former] --PU1..PU5, DNP, DNN--> [driver: predrivers,
                                                         5-cell H-bridge, 100 pF decoupling] --OUTP, OUTN
 timing blocks (trig_det, gm_bias, delay_line, impulse_former) on vddt: VDD through a kit
 resistor (about 30 ohm) with 20 pF of their own decoupling; the driver on VDD.
```

One burst per falling TRIG edge: T0 falls, then T1..T5 fall one tap delay apart. Impulse k is
NOR(T(k-1), not T(k), not ok), ok = EN and RDY; odd impulses pull OUTP up, even ones OUTN, while
the other leg's pull-downs hold it at VSS. At rest both legs of every cell sit at VSS.

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | one rail, 1.62 to 1.98 V |
| EN | in | 1: bias on, triggers accepted once the bias is ready (RDY, inside). 0: bias off, line reset to idle, bridge at rest |
| TRIG | in | a falling edge fires one burst; idles high; edges 0.1 to 2 ns, low and high at least 3 ns |
| TRIM2..TRIM0 | in | static delay trim; code 4 (100) is the untrimmed default; a higher code gives a higher f0 |
| OUTP, OUTN | out | differential bridge outputs to the pads |

## Results (schematic, typical corner)

Every figure below is from the schematic (no layout is drawn yet), at tt (1.8 V, 27 C), from the
whole `signoff run signoff/uwb_tx.toml` made on 2026-12-22 (its tt runs of each bench); `signoff sim
signoff/uwb_tx.toml pulse --corner tt` (`make sim`) printed the same pulse figures the same day. The
limits are the specification's; the project rows are the project's own.

| figure | value | limit | bench |
|---|---|---|---|
| swing, Vpp at the antenna | 1.80 V | >= 0.8 V (extracted) | pulse |
| spectral peak | 3.96 GHz at trim code 3 | 3.4 to 4.6 GHz | pulse |
| trim search | code 3, 3.97 GHz at 27 C and 1.8 V, 3 runs | at 27 C and 1.8 V | pulse |
| energy per pulse | 11.5 pJ | <= 20 pJ (stretch 12) | pulse |
| idle current, enabled | 28.3 uA | <= 50 uA | pulse |
| first pulse at EN + 300 ns over settled | 0.996 | >= 0.9 | pulse |
| ringing from 2 ns after the envelope peak | below 0.0001 % | < 10 % | pulse |
| lobes | 5 | 5 | pulse |
| -10 dB band | 2.57 to 5.39 GHz | stretch: inside 3.1 to 10.6 GHz (missed, as the architecture predicts) | pulse |
| internal rail minimum in a burst | 1.757 V | (budget: dip <= 60 mV) | pulse |
| tap delay at code 4, tap skew | 112.9 ps, 1.5 % | project row <= 4 % | delay |
| spectral peak spread before trim, 30 fixed seeds | sigma/mean 1.32 % | <= 1.667 % | spread |
| starve current settled (2 %) after EN | 87 ns | <= 300 ns (budget 150) | startup |
| starve current after a 100 us supply ramp over after an EN step | 1.000 | 0.95 to 1.05 | startup |
| enable edges and early triggers | every mode row met | project rows | modes |

At the other four corners the macro is not yet right: at ss (slow_cold, slow_hot) the bursts are
about 0.08 Vpp, and at fast_hot the pulse bench stops on a malformed burst; `signoff/pending` gives
every open row with its figures.

![third burst at tt and its spectrum](docs/img/pulse_tt.png)

The plot is made by `make plots` (tools/plot_pulse.py) from the waveform of a `signoff sim
signoff/uwb_tx.toml pulse --corner tt` run of this design (2026-12-22).

The whole `signoff run` (every corner, mismatch) and its open rows: `signoff/pending`, and
docs/ci_time.md for the runs and seconds of each bench.

## Required tools

- `signoff`, the project's sign-off command (on PATH). Only its last line `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that all that failed is on the pending list.
- ngspice (45), xschem, the SKY130 kit under `$PDK_ROOT` (sky130A), GNU make, Python 3 with numpy,
  scipy and pytest.

## Commands

    make sim     the whole transmitter at typical, printing its figures (signoff sim ... pulse --corner tt)
    make test    pytest, the schematic checks, `signoff run` on each configuration in signoff/, then
                 the pending list

Other targets: `make netlist` (leaf netlists from the schematics), `make schematics` (regenerate the
generated schematics), `make trim-sweep` (the delay bench over the 8 codes at three corners),
`make break-measure` (break each measurement on a copy; the tests must fail), `make plots`
(the README's plot; needs matplotlib).

## Where things are

- `xschem/`: the five leaf cells. trig_det is drawn as a schematic; delay_line, gm_bias,
  impulse_former and driver are generated by `tools/cells/*.py` (each device with the reason for its
  size) and placed by `tools/spice2sch.py`.
- `spice/uwb_tx.spice`: the hand-written top level.
- `benches/`: pulse, spread, startup, delay and modes, and the package (pads, bonds, antenna).
- `measure/`: the measurements (Python, numpy and scipy), tested in `tests/`.
- `signoff/`: the configuration, the locked limits copy and the pending list.
- `docs/`: review table, design failures, measurement break test, CI time.
