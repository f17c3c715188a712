#!/usr/bin/env python3
"""Plot the third burst of a pulse-bench run: antenna voltage and its spectrum (PNG).

Usage: plot_pulse.py RUN_FOLDER OUT.png
RUN_FOLDER is the folder of a `signoff sim signoff/uwb_tx.toml pulse --corner C` run, holding the
waveform pulse.txt that the bench wrote. `make plots` makes doc/img/pulse_tt.png from the tt run.
The figures on the plot are computed here with measure/ from the same waveform.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import wave  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FALL3 = 610e-9  # the third trigger of the pulse bench (EN + 600 ns, EN at 10 ns)


def main(folder, out):
    tab = wave.read_table(Path(folder) / "pulse.txt", ["v(antp)", "v(antn)"])
    t, v = tab["time"], tab["v(antp)"] - tab["v(antn)"]
    t0, t1 = FALL3, FALL3 + 5e-9
    f, mag = wave.spectrum(t, v, t0, t1)
    peak = wave.peak_ghz(t, v, t0, t1)
    vpp = wave.vpp(t, v, t0, t1)
    sel = (t >= t0) & (t <= t1)
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.2))
    ax[0].plot((t[sel] - t0) * 1e9, v[sel])
    ax[0].set_xlabel("time after TRIG falls (ns)")
    ax[0].set_ylabel("V(ant+) - V(ant-) (V)")
    ax[0].set_title(f"third burst, {vpp:.2f} Vpp")
    ax[0].grid(alpha=0.3)
    db = 20 * np.log10(np.maximum(mag / mag.max(), 1e-6))
    keep = f <= 12e9
    ax[1].plot(f[keep] / 1e9, db[keep])
    ax[1].axhline(-10, color="grey", lw=0.8, ls="--")
    ax[1].set_ylim(-40, 3)
    ax[1].set_xlabel("frequency (GHz)")
    ax[1].set_ylabel("|V(f)| (dB from peak)")
    ax[1].set_title(f"spectrum, peak {peak:.2f} GHz")
    ax[1].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
