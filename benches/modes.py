#!/usr/bin/env python3
"""modes: enable edges and early triggers on the whole macro (command bench; design review R4, R5).

Three runs at the corner, trim code 4, EN and TRIG through 50 ohm:
A  EN rises at 10 ns with TRIG high; TRIG falls at 310 ns with 2 ns edges (low 40 ns); EN falls
   at 330 ns while TRIG is still low.
B  TRIG low from the start; EN rises at 10 ns with TRIG low; TRIG rises at 200 ns and falls at
   310 ns; EN falls at 311 ns, in the middle of the burst.
C  EN rises at 10 ns; TRIG falls at EN + 20, EN + 50 and EN + 150 ns, low 10 ns each.
A lobe here is any separate excursion of the differential antenna voltage, of either sign, above
10 % of the window's largest |v| and never below 40 mV (10 % of the smallest legal peak, 0.8 Vpp / 2),
so a window with no burst is not judged against its own noise. Figures:
  lobes_en_rise_trig_high  lobes in A from EN's rise to the trigger (10 to 309 ns): none allowed
  lobes_slow_edge          lobes of A's burst with 2 ns TRIG edges (310 to 330 ns): five
  lobes_en_fall_trig_low   lobes in A after EN falls with TRIG low (331 to 400 ns): none
  i_en_fall_trig_low_ua    supply current in A, 380 to 400 ns, EN low: no stuck current
  lobes_en_rise_trig_low   lobes in B from EN's rise with TRIG low, through TRIG's rise (10 to 309 ns)
  lobes_en_fall_mid        lobes in B from 2 ns after EN falls mid-burst (313 to 400 ns): none
  i_en_fall_mid_ua         supply current in B, 380 to 400 ns, EN low
  lobes_trigNN             lobes of the burst fired NN ns after EN in C (for the record)
  stray_trigNN             that count when it is neither 0 (trigger refused) nor 5 (whole burst), else 0
  i_after_early_ua         supply current in C, EN + 200 to EN + 240 ns, enabled and idle
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import macro_run as mr  # noqa: E402
from measure import wave  # noqa: E402

NS = 1e-9
SAVES = ["v(antp)", "v(antn)", "i(vsup)"]
LOBE_V = 0.04  # 10 % of the smallest legal peak, 0.8 Vpp / 2


def pwl_ns(points):
    return mr.pwl(points)


def run(name, trig, en, tstop, header, cells):
    body = mr.stimulus(4, trig=trig, en=en, tstop_ns=tstop, tmax_ps=10, wave=f"{name}.txt", saves=SAVES)
    mr.run_deck(header + cells + mr.macro_text() + body, name)
    tab = wave.read_table(Path(mr.env("SIGNOFF_DIR")) / f"{name}.txt", SAVES)
    return tab["time"], tab["v(antp)"] - tab["v(antn)"], -tab["i(vsup)"]


def lobes(t, v, a, b):
    return wave.lobes(t, v, a * NS, b * NS, v_min=LOBE_V)


def main():
    header, cells = mr.header_and_cells()
    V = "{vdd}"
    figs = []
    # A
    trig = pwl_ns([(0, V), (310, V), (312, 0), (350, 0), (352, V)])
    en = pwl_ns([(0, 0), (10, 0), (10.5, V), (330, V), (330.5, 0)])
    t, v, i = run("mode_a", trig, en, 400, header, cells)
    figs += [("lobes_en_rise_trig_high", lobes(t, v, 10, 309)),
             ("lobes_slow_edge", lobes(t, v, 310, 330)),
             ("lobes_en_fall_trig_low", lobes(t, v, 331, 400)),
             ("i_en_fall_trig_low_ua", wave.idle_ua(t, i, 380 * NS, 400 * NS))]
    # B
    trig = pwl_ns([(0, 0), (200, 0), (200.5, V), (310, V), (310.5, 0), (350, 0), (350.5, V)])
    en = pwl_ns([(0, 0), (10, 0), (10.5, V), (311, V), (311.5, 0)])
    t, v, i = run("mode_b", trig, en, 400, header, cells)
    figs += [("lobes_en_rise_trig_low", lobes(t, v, 10, 309)),
             ("lobes_en_fall_mid", lobes(t, v, 313, 400)),
             ("i_en_fall_mid_ua", wave.idle_ua(t, i, 380 * NS, 400 * NS))]
    # C
    falls = [30.0, 60.0, 160.0]
    trig = mr.trig_pwl(falls, low_ns=10.0)
    en = pwl_ns([(0, 0), (10, 0), (10.5, V)])
    t, v, i = run("mode_c", trig, en, 260, header, cells)
    ends = falls[1:] + [falls[-1] + 40.0]
    for f, e in zip(falls, ends):
        n = lobes(t, v, f, e)
        tag = int(f - 10)
        figs += [(f"lobes_trig{tag}", n), (f"stray_trig{tag}", 0 if n in (0, 5) else n)]
    figs.append(("i_after_early_ua", wave.idle_ua(t, i, 210 * NS, 250 * NS)))
    for name, value in figs:
        mr.say(name, value)


if __name__ == "__main__":
    try:
        main()
    except (mr.BenchError, wave.MeasureError) as e:
        print(f"modes: {e}", file=sys.stderr)
        sys.exit(1)
