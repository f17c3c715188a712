#!/usr/bin/env python3
"""delay, skew and drift: the tap delays of the line, its trim law, its drift, and the impulse path.

Three command benches: `delay.py` (bench delay, part 1 below, 8 transients in one ngspice run),
`delay.py skew` (bench skew, part 2, one transient) and `delay.py drift` (bench drift, part 3, 15
transients in five runs), so that a planted fault on the tap delays reruns the shortest one.

Every run is the whole macro with its package (trig_det, gm_bias, delay_line, impulse_former and
driver, as in the pulse bench): EN rises at 1 ns, the macro powers up, and TRIG falls 350 ns
later through 50 ohm with a 0.5 ns edge; the time step is fine from 0.5 ns before the trigger
(macro_run.stimulus: a breakpoint every FINE_PS) to the end of the transient. The codes of a
bench at one supply and temperature are transients of one ngspice run, the trim sources altered
between them (macro_run.stimulus, more). A transient that reads only the taps ends 3 ns after
the trigger (T5 falls by 2.29 ns after it at slow_cold, code 0); the one that also reads the
impulses and the driver's gates ends 3.5 ns after it (the last gate, cell 5's, rises again by
2.56 ns after it at slow_cold, code 4). Thresholds are taken against the die's own VSS (vssm):
half the timing rail for the taps and impulses, half the die's VDD for the driver's gates.

1. delay, at the corner (its process, supply and temperature): codes 0..7. Figures tau_c0_ps..tau_c7_ps,
   step_min_pct and step_max_pct (f0 step between neighbouring codes, %, design review R1),
   tap_skew_max_pct (worst code); at code 4 the impulse widths w1..w5 (PU_k above half the rail)
   and imp_width_err_ps (largest |w_k - tau|), and the driver (design review R11, R12):
   gate_swing_pct_k (how far cell k's unit PMOS gate falls from the die's rail, % of that rail),
   gate_width_ps_k (its low pulse at half the rail), gate_swing_pct and gate_width_err_pct (worst
   cell), leg_overlap_ps (time both legs' PMOS gates are below half the rail together).
2. skew (design review R9), at the corner, code 4 alone: d1..d5, tau_ps and tap_skew_pct.
3. drift (design review R13, R16): the corner's process with its res and cap corner and its seed,
   from $SIGNOFF_HEADER with only the temperature and vdd lines rewritten (measure.deck), at codes
   0, 4 and 7: tau at 1.62 and 1.98 V (27 C) and at -40 and 85 C (1.8 V) against tau at 1.8 V and
   27 C. Figures drift_v162_cC_pct, drift_v198_cC_pct, drift_tm40_cC_pct, drift_t85_cC_pct
   (signed) and supply_drift_pct, temp_drift_pct (largest magnitude over the three codes).
A run that fails, or a figure that cannot be made, fails the bench (non-zero exit, no figure).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import macro_run as mr  # noqa: E402
from measure import deck as mdeck  # noqa: E402
from measure import wave  # noqa: E402

NS = 1e-9
TAPS = [f"v(xdut.t{k})" for k in range(6)]
PUS = [f"v(xdut.pu{k})" for k in range(1, 6)]
# the driver's probe nets: the gate of one conducting unit PMOS of cell k
GATES = [f"v(xdut.xdr.pg{k})" for k in range(1, 6)]
RAILS = ["v(xdut.vddt)", "v(vddm)", "v(vssm)"]
SAVES = TAPS + PUS + GATES + RAILS
TAP_SAVES = TAPS + ["v(xdut.vddt)", "v(vssm)"]  # what taps() reads
T_EN = 1.0           # EN rises (0.5 ns edge): the macro powers up its bias and rail
T_TRIG = T_EN + 350.0  # TRIG falls 350 ns later, past the first pulse's 300 ns
EN_PWL = mr.pwl([(0.0, 0), (T_EN, 0), (T_EN + 0.5, "{vdd}")])
END_TAPS = T_TRIG + 3.0    # end of a run that reads the taps alone
END_DRIVER = T_TRIG + 3.5  # end of the run that reads the impulses and the driver's gates too
DRIFT_CODES = (0, 4, 7)
DRIFT_POINTS = (("v162", 27.0, 1.62), ("v198", 27.0, 1.98), ("tm40", -40.0, 1.8), ("t85", 85.0, 1.8))


def run(header, cells, codes, name, folder, driver=()):
    """One ngspice run of the codes given, a transient each (macro_run.stimulus, more); the codes
    in driver read the impulses and the driver's gates too, and run longer. Returns {code: table}."""
    saves = SAVES if driver else TAP_SAVES
    runs = [(c, END_DRIVER if c in driver else END_TAPS, f"{name}_c{c}.txt") for c in codes]
    (c0, end0, wave0), more = runs[0], runs[1:]
    body = mr.stimulus(c0, trig=mr.trig_pwl([T_TRIG]), en=EN_PWL, tstop_ns=end0, tmax_ps=None,
                       wave=wave0, saves=saves, fine_from_ns=T_TRIG - 0.5, more=more)
    mr.run_deck(header + cells + mr.macro_text() + body, name, folder)
    return {c: wave.read_table(folder / w, saves) for c, _, w in runs}


def taps(tab):
    """Falling times of T0..T5 at half the timing rail (s), the five tap delays and their mean (ps)."""
    t = tab["time"]
    vss = tab["v(vssm)"]
    half = 0.5 * (tab["v(xdut.vddt)"] - vss)
    falls = [wave.first_crossing(t, tab[n] - vss - half, (T_TRIG - 0.5) * NS, t[-1], rising=False)
             for n in TAPS]
    d = [(falls[k + 1] - falls[k]) * 1e12 for k in range(5)]
    tau = (falls[5] - falls[0]) * 1e12 / 5
    return falls, d, tau


def skew_pct(d, tau):
    return 100.0 * max(abs(x - tau) for x in d) / tau


def impulse_figures(tab, falls, tau):
    t = tab["time"]
    vss = tab["v(vssm)"]
    half = 0.5 * (tab["v(xdut.vddt)"] - vss)
    widths = []
    for n in PUS:  # PU_k is high during impulse k: a low pulse of its negation
        _, w = wave.low_pulse(t, -(tab[n] - vss - half), falls[0] - 0.2 * NS, t[-1])
        widths.append(w * 1e12)
    return widths


def driver_figures(tab, falls, tau):
    t = tab["time"]
    vss = tab["v(vssm)"]
    rail = tab["v(vddm)"] - vss
    t0, t1 = falls[0] - 0.2 * NS, t[-1]
    sel = (t >= t0) & (t <= t1)
    swings, widths, s = [], [], []
    for n in GATES:
        g = tab[n] - vss
        swings.append(100.0 * (1.0 - float(np.min(g[sel] / rail[sel]))))
        sk = g - 0.5 * rail
        _, w = wave.low_pulse(t, sk, t0, t1)
        widths.append(w * 1e12)
        s.append(sk)
    odd = np.minimum.reduce([s[0], s[2], s[4]])   # any OUTP PMOS on
    even = np.minimum(s[1], s[3])                 # any OUTN PMOS on
    overlap = wave.both_below_s(t, odd, even, t0, t1) * 1e12
    return swings, widths, overlap


def main(part):
    folder = Path(mr.env("SIGNOFF_DIR"))
    header, cells = mr.header_and_cells()
    figs = {"corner": corner, "skew": skew, "drift": drift}[part](header, cells, folder)
    for name, value in figs:  # printed only once every figure is in hand
        mr.say(name, value)


def corner(header, cells, folder):
    """1. At the corner, every code."""
    figs = []
    tau_c, skews = {}, {}
    tabs = run(header, cells, range(8), "corner", folder, driver=(4,))
    for code in range(8):
        falls, d, tau = taps(tabs[code])
        tau_c[code], skews[code] = tau, skew_pct(d, tau)
        if code == 4:
            w = impulse_figures(tabs[code], falls, tau)
            swings, gw, overlap = driver_figures(tabs[code], falls, tau)
            at4 = (tau, w, swings, gw, overlap)
    steps = [100.0 * (tau_c[c] / tau_c[c + 1] - 1.0) for c in range(7)]
    figs += [(f"tau_c{c}_ps", tau_c[c]) for c in range(8)]
    figs += [("step_min_pct", min(steps)), ("step_max_pct", max(steps)),
             ("tap_skew_max_pct", max(skews.values()))]
    tau, w, swings, gw, overlap = at4
    figs += [(f"w{k + 1}", w[k]) for k in range(5)]
    figs.append(("imp_width_err_ps", max(abs(x - tau) for x in w)))
    figs += [(f"gate_swing_pct_{k + 1}", swings[k]) for k in range(5)]
    figs += [(f"gate_width_ps_{k + 1}", gw[k]) for k in range(5)]
    figs += [("gate_swing_pct", min(swings)),
             ("gate_width_err_pct", max(100.0 * abs(x / tau - 1.0) for x in gw)),
             ("leg_overlap_ps", overlap)]
    return figs


def skew(header, cells, folder):
    """2. At the corner, code 4 alone: the tap delays and the tap skew."""
    _, d, tau = taps(run(header, cells, [4], "skew", folder)[4])
    figs = [(f"d{k + 1}", d[k]) for k in range(5)]
    figs += [("tau_ps", tau), ("tap_skew_pct", skew_pct(d, tau))]
    return figs


def drift(header, cells, folder):
    """3. Drift at the corner's process, against 1.8 V and 27 C: one run at each supply and
    temperature point, with a transient for each of the three codes."""
    figs = []
    tau = {}
    ref_header = mdeck.build_search_deck(header, temp_c=27.0, vdd=1.8)
    for code, tab in run(ref_header, cells, DRIFT_CODES, "ref", folder).items():
        tau["ref", code] = taps(tab)[2]
    for tag, temp_c, vdd in DRIFT_POINTS:
        h = mdeck.build_search_deck(header, temp_c=temp_c, vdd=vdd)
        if mdeck.search_point(h) != (temp_c, vdd):
            raise mr.BenchError(f"drift deck {tag} is not at {temp_c} C and {vdd} V")
        for code, tab in run(h, cells, DRIFT_CODES, tag, folder).items():
            tau[tag, code] = taps(tab)[2]
    supply, temp = [], []
    for code in DRIFT_CODES:
        for tag, _, _ in DRIFT_POINTS:
            drift = 100.0 * (tau[tag, code] / tau["ref", code] - 1.0)
            figs.append((f"drift_{tag}_c{code}_pct", drift))
            (supply if tag.startswith("v") else temp).append(abs(drift))
    figs += [("supply_drift_pct", max(supply)), ("temp_drift_pct", max(temp))]
    return figs


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["skew"], ["drift"]):
            raise mr.BenchError(f"usage: delay.py [skew|drift], not {' '.join(sys.argv[1:])}")
        main(sys.argv[1] if len(sys.argv) > 1 else "corner")
    except (mr.BenchError, wave.MeasureError) as e:
        print(f"delay: {e}", file=sys.stderr)
        sys.exit(1)
