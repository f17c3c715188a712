#!/usr/bin/env python3
"""Break one measurement at a time, on a copy, and run the measurement tests on that copy.

Each break below is a slip a measurement could carry (a factor of 2, a swapped sign or edge, a
wrong unit). The copy lives in build/; the project's own measure/ is never touched. The tests
must fail on every break: the printed table is recorded in docs/measurements.md (make break-measure).
"""
import shutil, subprocess, sys, tempfile
from pathlib import Path
SRC = Path(__file__).resolve().parent.parent
BREAKS = [
 ("vpp halved", "return float(vw.max() - vw.min())", "return float(vw.max() - vw.min()) / 2"),
 ("peak bin off by a factor 2", "return float((k + shift) * df / 1e9)", "return float(2 * (k + shift) * df / 1e9)"),
 ("f10 edges swapped", "return float(lo / 1e9), float(hi / 1e9)", "return float(hi / 1e9), float(lo / 1e9)"),
 ("lobes count only positive excursions", "state = np.where(vw > thr, 1, np.where(vw < -thr, -1, 0))", "state = np.where(vw > thr, 1, 0)"),
 ("energy sign swapped", "return float(vdd * _trapezoid(iw - i_idle, tw) * 1e12)", "return float(vdd * _trapezoid(i_idle - iw, tw) * 1e12)"),
 ("ringing window cut at 3 ns (a rising TRIG edge escapes)", "_, tail = _window(t, v, start, t_next_fall)", "_, tail = _window(t, v, start, min(t_next_fall, t_fall + 3e-9))"),
 ("idle in mA not uA", "return float(_trapezoid(iw, tw) / (tw[-1] - tw[0]) * 1e6)", "return float(_trapezoid(iw, tw) / (tw[-1] - tw[0]) * 1e3)"),
]
(SRC / "build").mkdir(exist_ok=True)
rows = []
for name, old, new in BREAKS:
    d = Path(tempfile.mkdtemp(prefix="brk_", dir=SRC / "build"))
    for sub in ("measure", "tests", "benches"):
        shutil.copytree(SRC / sub, d / sub, ignore=shutil.ignore_patterns("__pycache__"))
    w = d / "measure" / "wave.py"
    s = w.read_text()
    assert s.count(old) == 1, name
    w.write_text(s.replace(old, new))
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_measure.py"], cwd=d, capture_output=True, text=True)
    last = r.stdout.strip().splitlines()[-1]
    rows.append((name, r.returncode, last))
    shutil.rmtree(d)
print("| break | pytest exit | pytest summary |")
print("|---|---|---|")
for row in rows:
    print(f"| {row[0]} | {row[1]} | {row[2]} |")
caught = sum(1 for row in rows if row[1] != 0)
print(f"\n{caught} of {len(rows)} breaks made the tests fail.")
sys.exit(0 if caught == len(rows) else 1)
