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

@RESULTS@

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
