"""Tests of the bench scripts' own logic: the trim bisection and the stimulus (no simulation)."""
import pytest

from benches import macro_run as mr
from benches.pulse import bisect_code

# peak frequency (GHz) by code, rising with the code, 6.5 % steps around 4 GHz at code 4
LAW = [4.0 * 1.065 ** (c - 4) for c in range(8)]


@pytest.mark.parametrize("shift", [0.80, 0.9, 0.97, 1.0, 1.03, 1.1, 1.25])
def test_bisection_finds_the_nearest_code(shift):
    law = [f * shift for f in LAW]
    code, seen = bisect_code(lambda c: law[c])
    best = min(range(8), key=lambda c: abs(law[c] - 4.0))
    assert code == best
    assert len(seen) <= 4


def test_bisection_ends_at_the_rails():
    assert bisect_code(lambda c: 2.0 + 0.1 * c)[0] == 7
    assert bisect_code(lambda c: 6.0 + 0.1 * c)[0] == 0


def test_bisection_prefers_the_nearer_of_two_neighbours_in_both_orders():
    # 3.95 vs 4.10: the lower code is nearer; 3.85 vs 4.02: the upper one is
    assert bisect_code(lambda c: [3.0, 3.2, 3.4, 3.95, 4.10, 4.3, 4.5, 4.7][c])[0] == 3
    assert bisect_code(lambda c: [3.0, 3.2, 3.4, 3.85, 4.02, 4.3, 4.5, 4.7][c])[0] == 4


@pytest.mark.parametrize("code", range(8))
def test_stimulus_sets_the_trim_bits(code):
    text = mr.stimulus(code, trig="{vdd}", en="{vdd}", tstop_ns=4, tmax_ps=2, wave="w.txt", saves=["v(antp)"])
    lines = {l.split()[0]: l.split()[3] for l in text.splitlines() if l.startswith("vtrim")}
    bits = [(code >> 2) & 1, (code >> 1) & 1, code & 1]
    for name, b in zip(("vtrim2", "vtrim1", "vtrim0"), bits):
        assert lines[name] == ("{vdd}" if b else "0")


def test_trigger_falls_where_asked():
    text = mr.trig_pwl([310.0], low_ns=20.0, edge_ns=0.5)
    assert "310n {vdd}" in text and "310.5n 0" in text and "330n 0" in text and "330.5n {vdd}" in text


def test_fine_window_puts_a_breakpoint_every_fine_step():
    text = mr.stimulus(4, trig="{vdd}", en="{vdd}", tstop_ns=354, tmax_ps=None, wave="w.txt",
                       saves=["v(antp)"], fine_from_ns=350.5)
    vstp = [l for l in text.splitlines() if l.startswith("vstp ")]
    s = mr.FINE_PS
    assert vstp == [f"vstp stp 0 pulse(0 1 350.5n {s}p {s}p {s}p {4 * s}p)"]
    assert "tran 1n 354n" in text.splitlines()


def test_spread_deck_uses_the_same_fine_step():
    from pathlib import Path
    deck = (Path(__file__).resolve().parent.parent / "benches" / "spread.sp").read_text()
    s = mr.FINE_PS
    assert f"vstp stp 0 pulse(0 1 350.5n {s}p {s}p {s}p {4 * s}p)" in deck.splitlines()


def test_more_transients_alter_the_trim_sources_to_each_code():
    text = mr.stimulus(0, trig="{vdd}", en="{vdd}", tstop_ns=354, tmax_ps=None, wave="c0.txt",
                       saves=["v(a)"], fine_from_ns=350.5, more=[(5, 354.5, "c5.txt"), (2, 354, "c2.txt")])
    lines = text.splitlines()
    ctl = lines[lines.index(".control"):lines.index(".endc")]
    trans = [k for k, l in enumerate(ctl) if l.startswith("tran ")]
    assert [ctl[k] for k in trans] == ["tran 1n 354n", "tran 1n 354.5n", "tran 1n 354n"]
    assert [l for l in ctl if l.startswith("wrdata")] == ["wrdata c0.txt v(a)", "wrdata c5.txt v(a)", "wrdata c2.txt v(a)"]
    # before each later transient, the three trim sources take that code's bits (1 = the supply)
    for k, code in zip(trans[1:], (5, 2)):
        alters = ctl[k - 3:k]
        bits = [(code >> 2) & 1, (code >> 1) & 1, code & 1]
        assert alters == [f"alter v{n} dc = " + ("$&vhi" if b else "0") for n, b in zip(("trim2", "trim1", "trim0"), bits)]
        assert ctl[k - 4] == "let vhi = @vsup[dc]"


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(mr.BenchError):
        mr.header_and_cells()


def test_tap_skew_takes_the_worst_tap_in_both_orders():
    from benches.delay import skew_pct
    d = [110.0, 112.0, 120.0, 111.0, 107.0]   # mean 112: worst is +8 ps, not -5 ps
    assert skew_pct(d, 112.0) == pytest.approx(100 * 8 / 112)
    assert skew_pct(list(reversed(d)), 112.0) == pytest.approx(100 * 8 / 112)
    d2 = [112.0, 112.0, 104.0, 112.0, 112.0]  # a slow-side worst of -8 ps counts the same
    assert skew_pct(d2, 112.0) == pytest.approx(100 * 8 / 112)


def test_delay_bench_refuses_an_unknown_part():
    import subprocess, sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    p = subprocess.run([sys.executable, "benches/delay.py", "sweep"], cwd=root, capture_output=True, text=True)
    assert p.returncode != 0 and "usage" in p.stderr and p.stdout == ""


def test_delay_runs_end_after_their_events_and_read_what_they_save():
    from benches import delay
    assert delay.END_TAPS < delay.END_DRIVER
    # taps() reads the taps, the timing rail and the die's VSS: a tap-only run saves them
    for n in delay.TAPS + ["v(xdut.vddt)", "v(vssm)"]:
        assert n in delay.TAP_SAVES
