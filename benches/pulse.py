#!/usr/bin/env python3
"""pulse: the whole transmitter at one corner, after a trim search (command bench).

1. Trim search (design review R2): the deck is $SIGNOFF_HEADER with only its temperature and vdd
   lines rewritten to 27 C and 1.8 V, so the process, res and cap corner stay the corner's. EN
   rises at 1 ns, TRIG falls 350 ns later, and the peak of the spectrum of the 3 ns window after
   it is found for a code; a bisection over codes 0..7 finds the first code at or above the
   centre, 4.0 GHz, and the nearer of it and the code below is taken (3 to 4 runs).
2. One run at the corner's own supply and temperature with that code: EN rises at 10 ns, TRIG
   falls at EN + 300, 450 and 600 ns (low 20 ns each), through 50 ohm with 0.5 ns edges.
Figures: first_ratio; from the third burst vpp, peak_ghz, f10_lo_ghz, f10_hi_ghz, ring_pct, lobes,
energy_pj, vdd_min_mv; idle_ua; trim, search_temp_c, search_vdd, search_peak_ghz.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import macro_run as mr  # noqa: E402
from measure import deck as mdeck  # noqa: E402
from measure import wave  # noqa: E402

CENTRE_GHZ = 4.0
T_EN = 10.0
FALLS = [T_EN + 300.0, T_EN + 450.0, T_EN + 600.0]
PERIOD = 150.0
SAVES = ["v(antp)", "v(antn)", "i(vsup)", "v(vddm)", "v(vssm)"]


def diff(tab):
    return tab["v(antp)"] - tab["v(antn)"]


SEARCH_TRIG = 351.0  # the search run: EN rises at 1 ns, TRIG falls 350 ns later


def search_run(header27, cells, code, folder):
    en = mr.pwl([(0.0, 0), (1.0, 0), (1.5, "{vdd}")])
    body = mr.stimulus(code, trig=mr.trig_pwl([SEARCH_TRIG]), en=en, tstop_ns=SEARCH_TRIG + 3.0,
                       tmax_ps=None, wave=f"search_{code}.txt", saves=SAVES,
                       fine_from_ns=SEARCH_TRIG - 0.5)
    mr.run_deck(header27 + cells + mr.macro_text() + body, f"search_{code}", folder)
    tab = wave.read_table(folder / f"search_{code}.txt", ["v(antp)", "v(antn)"])
    t = tab["time"]
    a, b = SEARCH_TRIG * 1e-9, (SEARCH_TRIG + 3.0) * 1e-9
    lobes = wave.lobes(t, diff(tab), a, b)
    if lobes != 5:
        raise mr.BenchError(f"trim search: code {code} gives {lobes} lobes, not 5")
    return wave.peak_ghz(t, diff(tab), a, b)


def bisect_code(measure_peak, centre=CENTRE_GHZ):
    """Code 0..7 whose peak is nearest the centre, for a peak that rises with the code.

    Bisection finds the first code at or above the centre (3 runs), then the code below it is
    compared (one run more at most). Returns the code and the peaks simulated, by code.
    """
    f = {}

    def peak(code):
        if code not in f:
            f[code] = measure_peak(code)
        return f[code]

    lo, hi = 0, 7
    while lo < hi:
        mid = (lo + hi) // 2
        if peak(mid) < centre:
            lo = mid + 1
        else:
            hi = mid
    code = lo
    if code > 0 and abs(peak(code - 1) - centre) < abs(peak(code) - centre):
        code -= 1
    return code, f


def trim_search(header, cells, folder):
    header27 = mdeck.build_search_deck(header, temp_c=27.0, vdd=1.8)
    temp_c, vdd = mdeck.search_point(header27)
    if abs(temp_c - 27.0) > 1e-9 or abs(vdd - 1.8) > 1e-9:
        raise mr.BenchError(f"trim search deck is at {temp_c} C and {vdd} V, not 27 C and 1.8 V")
    code, f = bisect_code(lambda c: search_run(header27, cells, c, folder))
    return code, f[code], temp_c, vdd, len(f)


def main():
    folder = Path(mr.env("SIGNOFF_DIR"))
    header, cells = mr.header_and_cells()
    code, f_search, temp_c, vdd_s, runs = trim_search(header, cells, folder)

    vdd = float(mr.env("SIGNOFF_VDD"))
    en = mr.pwl([(0.0, 0), (T_EN, 0), (T_EN + 0.5, "{vdd}")])
    tstop = FALLS[-1] + PERIOD
    body = mr.stimulus(code, trig=mr.trig_pwl(FALLS), en=en, tstop_ns=tstop, tmax_ps=10,
                       wave="pulse.txt", saves=SAVES)
    mr.run_deck(header + cells + mr.macro_text() + body, "pulse", folder)
    tab = wave.read_table(folder / "pulse.txt", SAVES)
    t, v = tab["time"], diff(tab)
    i_drawn = -tab["i(vsup)"]  # the source's current flows into its + node when it delivers
    ns = 1e-9
    f3 = FALLS[2] * ns
    end3 = f3 + PERIOD * ns
    vpp1 = wave.vpp(t, v, FALLS[0] * ns, FALLS[1] * ns)
    vpp3 = wave.vpp(t, v, f3, end3)
    idle_a = wave.idle_ua(t, i_drawn, (T_EN + 200.0) * ns, (T_EN + 290.0) * ns) * 1e-6
    rail = tab["v(vddm)"] - tab["v(vssm)"]
    sel = (t >= f3) & (t <= f3 + 5 * ns)
    if sel.sum() < 10:
        raise mr.BenchError("too few points in the third burst")
    lo, hi = wave.f10_edges_ghz(t, v, f3, f3 + 5 * ns)

    figs = [
        ("trim", code),
        ("search_temp_c", temp_c),
        ("search_vdd", vdd_s),
        ("search_peak_ghz", f_search),
        ("search_runs", runs),
        ("first_ratio", wave.first_ratio(vpp1, vpp3)),
        ("vpp", vpp3),
        ("peak_ghz", wave.peak_ghz(t, v, f3, f3 + 5 * ns)),
        ("f10_lo_ghz", lo),
        ("f10_hi_ghz", hi),
        ("ring_pct", wave.ring_pct(t, v, f3, end3)),
        ("lobes", wave.lobes(t, v, f3, end3)),
        ("energy_pj", wave.energy_pj(t, i_drawn, vdd, f3, end3, idle_a)),
        ("idle_ua", idle_a * 1e6),
        ("vdd_min_mv", float(rail[sel].min()) * 1000.0),
    ]
    for name, value in figs:  # printed only once every figure is in hand
        mr.say(name, value)

if __name__ == "__main__":
    try:
        main()
    except (mr.BenchError, wave.MeasureError) as e:
        print(f"pulse: {e}", file=sys.stderr)
        sys.exit(1)
