#!/usr/bin/env python3
"""Post script of the spread bench: spectral peak of the burst in $SIGNOFF_DIR/burst.txt.

The window is the 3 ns after the trigger falls (351 to 354 ns); prints peak_ghz, or exits non-zero
with the reason and prints nothing.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import wave  # noqa: E402

try:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise wave.MeasureError("SIGNOFF_DIR is not set: run through signoff")
    tab = wave.read_table(Path(folder) / "burst.txt", ["v(antp)", "v(antn)"])
    v = tab["v(antp)"] - tab["v(antn)"]
    n = wave.lobes(tab["time"], v, 351e-9, 354e-9)
    if n != 5:
        # the swing tells a missing burst (its own noise counted as lobes) from a misshapen one
        vpp = wave.vpp(tab["time"], v, 351e-9, 354e-9)
        raise wave.MeasureError(f"the burst has {n} lobes, not 5 ({vpp:.3g} Vpp): no peak is taken from it")
    print(f"peak_ghz = {wave.peak_ghz(tab['time'], v, 351e-9, 354e-9):.6g}")
except wave.MeasureError as e:
    print(f"post_peak: {e}", file=sys.stderr)
    sys.exit(1)
