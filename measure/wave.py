"""Waveform measurements of the enamel-burst UWB transmitter macro.

Every figure of the benches comes from these functions: the differential antenna voltage
v = V(ant+) - V(ant-) of one burst, or the current drawn from the external supply. Inputs are
ngspice transient records (non-uniform time steps), read from `wrdata` tables written with
`set wr_singlescale` and `set wr_vecnames`.

Each function checks its input and raises MeasureError (a ValueError) with a clear message
instead of returning a doubtful figure. Windows are closed intervals [t0, t1] that must lie
inside the record; the record is treated as piecewise linear between samples, so a window edge
that falls between two samples gets the linearly interpolated value.
"""

from __future__ import annotations

import math
import os
from typing import Callable, Dict, Iterable, List, Sequence, Tuple

import numpy as np
from scipy.signal import hilbert


class MeasureError(ValueError):
    """A measurement could not be made: bad file, bad window, or a figure that does not exist."""


# ----------------------------------------------------------------------------------------------
# Reading ngspice wrdata tables
# ----------------------------------------------------------------------------------------------

def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_bad_row(lines: List[str], first: int, ncol: int) -> str:
    """Describe the first data line that does not hold ncol finite numbers (slow path, errors only)."""
    for k in range(first, len(lines)):
        fields = lines[k].split()
        if not fields:
            continue
        if len(fields) != ncol:
            return "line %d has %d fields, the header names %d (truncated row?)" % (
                k + 1, len(fields), ncol)
        for j, text in enumerate(fields):
            try:
                float(text)
            except ValueError:
                return "line %d, column %d: %r is not a number (garbled value)" % (k + 1, j + 1, text)
    return "a data line could not be parsed"


def read_table(path, columns: Iterable[str]) -> Dict[str, np.ndarray]:
    """Read an ngspice wrdata table; return {'time': t, column: values, ...}.

    The first non-blank line names the columns (the first one is the time scale, whatever its
    name); column names match case-insensitively. Fails on a missing or empty file, a header
    without rows, a row with another number of fields (e.g. the last line cut short), a value that
    is not a number, a file whose last line lacks its newline (cut while written), a requested
    column that is absent, a NaN or infinite value, and time that does not strictly increase.
    """
    columns = list(columns)
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError("%s: no such file" % path)
    try:
        with open(path, "r", encoding="ascii", errors="strict") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError("%s: cannot read: %s" % (path, exc)) from exc
    if not text.strip():
        raise MeasureError("%s: empty file" % path)
    if not text.endswith("\n"):
        raise MeasureError("%s: last line has no newline: the file was cut while written (truncated)"
                           % path)
    lines = text.split("\n")
    head = 0
    while not lines[head].strip():
        head += 1
    names = [name.lower() for name in lines[head].split()]
    if any(_is_number(name) for name in names):
        raise MeasureError("%s: header %r holds numbers, not only column names "
                           "(write the table with `set wr_vecnames`)" % (path, names))
    if len(set(names)) != len(names):
        raise MeasureError("%s: duplicate column names in header %r "
                           "(write the table with `set wr_singlescale`)" % (path, names))
    wanted = {}
    for col in columns:
        key = col.strip().lower()
        if key not in names:
            raise MeasureError("%s: no column %r; the header holds %s" % (path, col, names))
        wanted[col] = names.index(key)
    body = [line for line in lines[head + 1:] if line.strip()]
    if not body:
        raise MeasureError("%s: header only, no data rows" % path)
    ncol = len(names)
    try:
        data = np.loadtxt(body, dtype=float, comments=None, ndmin=2)
    except ValueError as exc:
        raise MeasureError("%s: %s" % (path, _find_bad_row(lines, head + 1, ncol))) from exc
    if data.shape[1] != ncol:
        raise MeasureError("%s: rows have %d fields, the header names %d"
                           % (path, data.shape[1], ncol))
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasureError("%s: data row %d, column %r is %g (NaN or infinite)"
                           % (path, row + 1, names[col], float(data[row, col])))
    t = data[:, 0]
    if t.size < 2:
        raise MeasureError("%s: only one data row" % path)
    steps = np.diff(t)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError("%s: time does not increase at data row %d (%g after %g)"
                           % (path, row, t[row - 1], t[row - 2]))
    out = {"time": t.copy()}
    for col, j in wanted.items():
        out[col] = data[:, j].copy()
    return out


# ----------------------------------------------------------------------------------------------
# Checks and windows
# ----------------------------------------------------------------------------------------------

def _finite(x, what: str) -> float:
    try:
        value = float(x)
    except (TypeError, ValueError) as exc:
        raise MeasureError("%s is not a number: %r" % (what, x)) from exc
    if not math.isfinite(value):
        raise MeasureError("%s is not finite: %r" % (what, x))
    return value


def _check_tv(t, v, what: str = "v") -> Tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and %s must be one-dimensional" % what)
    if t.shape != v.shape:
        raise MeasureError("time has %d samples, %s has %d" % (t.size, what, v.size))
    if t.size < 2:
        raise MeasureError("a record needs at least two samples")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError("time or %s holds NaN or infinite values" % what)
    if (np.diff(t) <= 0).any():
        raise MeasureError("time does not strictly increase")
    return t, v


def _check_window(t: np.ndarray, t0, t1) -> Tuple[float, float]:
    t0 = _finite(t0, "window start")
    t1 = _finite(t1, "window end")
    if not t1 > t0:
        raise MeasureError("empty window: end %g is not after start %g" % (t1, t0))
    eps = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - eps or t1 > t[-1] + eps:
        raise MeasureError("window [%g, %g] is not inside the record [%g, %g]"
                           % (t0, t1, t[0], t[-1]))
    return max(t0, t[0]), min(t1, t[-1])


def _window(t, v, t0, t1, what: str = "v") -> Tuple[np.ndarray, np.ndarray]:
    """Samples of the piecewise-linear record on [t0, t1], with interpolated end points."""
    t, v = _check_tv(t, v, what)
    t0, t1 = _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw


def _trapezoid(y: np.ndarray, x: np.ndarray) -> float:
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


# ----------------------------------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------------------------------

def uniform(t, v, t0, t1, dt: float = 1e-12) -> Tuple[np.ndarray, np.ndarray]:
    """Linear resampling of (t, v) on the grid t0, t0 + dt, ... <= t1. Returns (grid, values)."""
    t, v = _check_tv(t, v)
    t0, t1 = _check_window(t, t0, t1)
    dt = _finite(dt, "dt")
    if dt <= 0:
        raise MeasureError("dt must be positive, got %g" % dt)
    n = int(math.floor((t1 - t0) / dt * (1.0 + 1e-12))) + 1
    if n < 2:
        raise MeasureError("window [%g, %g] is shorter than one step of %g" % (t0, t1, dt))
    grid = t0 + dt * np.arange(n)
    return grid, np.interp(grid, t, v)


def vpp(t, v, t0, t1) -> float:
    """Peak-to-peak value max(v) - min(v) over [t0, t1]."""
    _, vw = _window(t, v, t0, t1)
    return float(vw.max() - vw.min())


def spectrum(t, v, t0, t1, bin_hz: float = 10e6, dt: float = 1e-12) -> Tuple[np.ndarray, np.ndarray]:
    """Magnitude of the FFT of the record cut to [t0, t1] (rectangular window).

    The record is resampled at dt and zero-padded so that bins are bin_hz apart (finer when the
    window is longer than 1/bin_hz: the padded length is never shorter than the record). The
    magnitude is scaled by dt, so it approximates the continuous Fourier transform |V(f)| in V s.
    Returns (frequency in Hz, magnitude), from DC to the Nyquist frequency.
    """
    bin_hz = _finite(bin_hz, "bin_hz")
    if bin_hz <= 0:
        raise MeasureError("bin_hz must be positive, got %g" % bin_hz)
    _, vu = uniform(t, v, t0, t1, dt)
    nfft = max(int(round(1.0 / (dt * bin_hz))), vu.size)
    mag = np.abs(np.fft.rfft(vu, n=nfft)) * dt
    freq = np.arange(mag.size) / (nfft * dt)
    return freq, mag


def _peak_bin(mag: np.ndarray) -> int:
    if mag.size < 3:
        raise MeasureError("spectrum has fewer than three bins")
    k = int(np.argmax(mag[1:])) + 1
    if not mag[k] > 0:
        raise MeasureError("no signal: the spectrum is zero above DC")
    return k


def peak_ghz(t, v, t0, t1, bin_hz: float = 10e6) -> float:
    """Frequency of the largest spectral bin above DC, in GHz, refined by a parabola through the
    peak bin and its two neighbours."""
    freq, mag = spectrum(t, v, t0, t1, bin_hz)
    k = _peak_bin(mag)
    df = freq[1] - freq[0]
    shift = 0.0
    if k + 1 < mag.size:
        y0, y1, y2 = mag[k - 1], mag[k], mag[k + 1]
        curve = y0 - 2.0 * y1 + y2
        if curve < 0:
            shift = 0.5 * (y0 - y2) / curve
    return float((k + shift) * df / 1e9)


def f10_edges_ghz(t, v, t0, t1, bin_hz: float = 10e6, drop_db: float = 10.0) -> Tuple[float, float]:
    """(lo, hi) in GHz: the outermost frequencies where |V(f)| is 10 dB below its peak.

    lo is the crossing below the lowest bin (above DC) whose magnitude is within drop_db of the
    peak, hi the crossing above the highest such bin, each linearly interpolated in magnitude
    between the two bins that straddle the threshold. Taking the outermost crossings keeps a
    spectral hump above the threshold inside the band, as the band row needs. Where |V(f)|
    stays within drop_db of its peak down to the first bin above DC, the band reaches DC and lo
    is 0.0 (design review R15: a malformed burst then fails the band row with that figure, and
    every other figure of the burst stands). Raises if the spectrum does not fall drop_db below
    its peak before the Nyquist frequency on the high side.
    """
    drop_db = _finite(drop_db, "drop_db")
    if drop_db <= 0:
        raise MeasureError("drop_db must be positive, got %g" % drop_db)
    freq, mag = spectrum(t, v, t0, t1, bin_hz)
    k = _peak_bin(mag)
    thr = mag[k] * 10.0 ** (-drop_db / 20.0)
    above = np.nonzero(mag[1:] >= thr)[0] + 1
    k_lo, k_hi = int(above.min()), int(above.max())
    if k_hi >= mag.size - 1:
        raise MeasureError("high -%g dB edge not found: |V(f)| stays within %g dB of the peak "
                           "up to the Nyquist frequency" % (drop_db, drop_db))
    df = freq[1] - freq[0]
    if k_lo <= 1:
        lo = 0.0  # within drop_db of the peak down to DC: the band reaches 0 Hz
    else:
        # low side: mag[k_lo - 1] < thr <= mag[k_lo]
        a, b = mag[k_lo - 1], mag[k_lo]
        lo = (k_lo - 1 + (thr - a) / (b - a)) * df
    # high side: mag[k_hi] >= thr > mag[k_hi + 1]
    a, b = mag[k_hi], mag[k_hi + 1]
    hi = (k_hi + (a - thr) / (a - b)) * df
    return float(lo / 1e9), float(hi / 1e9)


def envelope_peak_time(t, v, t0, t1, dt: float = 1e-12) -> float:
    """Time of the maximum of the envelope |analytic signal| over [t0, t1], in seconds.

    The analytic signal is scipy.signal.hilbert of the record resampled at dt; the maximum is
    refined by a parabola through the largest sample and its neighbours.
    """
    grid, vu = uniform(t, v, t0, t1, dt)
    env = np.abs(hilbert(vu))
    k = int(np.argmax(env))
    if not env[k] > 0:
        raise MeasureError("no signal in [%g, %g]: the envelope is zero" % (t0, t1))
    shift = 0.0
    if 0 < k < env.size - 1:
        y0, y1, y2 = env[k - 1], env[k], env[k + 1]
        curve = y0 - 2.0 * y1 + y2
        if curve < 0:
            shift = 0.5 * (y0 - y2) / curve
    return float(grid[k] + shift * (grid[1] - grid[0]))


def ring_pct(t, v, t_fall, t_next_fall, after: float = 2e-9) -> float:
    """Ringing in percent: 100 x max|v| over [envelope peak + 2 ns, t_next_fall] over max|v|
    over [t_fall, t_next_fall].

    The envelope peak is searched over the whole trigger period [t_fall, t_next_fall]. The
    window ends at the next FALLING trigger edge, so it holds the trigger's rising edge and
    whatever that edge makes the output do.
    """
    t, v = _check_tv(t, v)
    t_fall = _finite(t_fall, "t_fall")
    t_next_fall = _finite(t_next_fall, "t_next_fall")
    if not t_next_fall > t_fall:
        raise MeasureError("t_next_fall %g is not after t_fall %g" % (t_next_fall, t_fall))
    tp = envelope_peak_time(t, v, t_fall, t_next_fall)
    start = tp + _finite(after, "after")
    if not start < t_next_fall:
        raise MeasureError("empty ringing window: envelope peak %g s + %g s is not before the "
                           "next falling edge %g s" % (tp, after, t_next_fall))
    _, whole = _window(t, v, t_fall, t_next_fall)
    peak = float(np.abs(whole).max())
    if not peak > 0:
        raise MeasureError("no signal in the trigger period")
    _, tail = _window(t, v, start, t_next_fall)
    return float(100.0 * np.abs(tail).max() / peak)


def lobes(t, v, t0, t1, frac: float = 0.1, v_min: float = 0.0) -> int:
    """Number of separate excursions of v beyond the threshold over [t0, t1].

    The threshold is frac x max|v| over the window (or v_min, if larger: an absolute floor so
    that a silent record does not count its noise). An excursion is a maximal run of samples
    with |v| above the threshold and one sign; a sign change or a return below the threshold
    ends it. A good five-lobe burst + - + - + gives 5; an extra lobe after it gives 6 whatever
    its sign. A record that never exceeds the threshold gives 0.
    """
    frac = _finite(frac, "frac")
    v_min = _finite(v_min, "v_min")
    if not 0 < frac < 1:
        raise MeasureError("frac must lie between 0 and 1, got %g" % frac)
    if v_min < 0:
        raise MeasureError("v_min must not be negative, got %g" % v_min)
    _, vw = _window(t, v, t0, t1)
    thr = max(frac * float(np.abs(vw).max()), v_min)
    state = np.where(vw > thr, 1, np.where(vw < -thr, -1, 0))
    prev = np.concatenate(([0], state[:-1]))
    return int(np.count_nonzero((state != 0) & (state != prev)))


def energy_pj(t, i_drawn, vdd, t0, t1, i_idle) -> float:
    """Supply energy in pJ: vdd x integral over [t0, t1] of (i_drawn - i_idle).

    i_drawn is the current drawn from the supply, positive (ngspice's i(vsrc) of a supply is
    negative: pass its negation). i_idle is in the same unit (A).
    """
    vdd = _finite(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError("vdd must be positive, got %g" % vdd)
    i_idle = _finite(i_idle, "i_idle")
    tw, iw = _window(t, i_drawn, t0, t1, "i_drawn")
    return float(vdd * _trapezoid(iw - i_idle, tw) * 1e12)


def idle_ua(t, i_drawn, t0, t1) -> float:
    """Time-weighted (trapezoid) mean of the drawn current over [t0, t1], in uA."""
    tw, iw = _window(t, i_drawn, t0, t1, "i_drawn")
    return float(_trapezoid(iw, tw) / (tw[-1] - tw[0]) * 1e6)


# ----------------------------------------------------------------------------------------------
# Ratios
# ----------------------------------------------------------------------------------------------

def _ratio(num, den, what_num: str, what_den: str) -> float:
    num = _finite(num, what_num)
    den = _finite(den, what_den)
    if den <= 0:
        raise MeasureError("%s must be positive, got %g" % (what_den, den))
    return num / den


def first_ratio(vpp_first, vpp_settled) -> float:
    """vpp of the first burst over vpp of the settled (third) burst."""
    return _ratio(vpp_first, vpp_settled, "vpp_first", "vpp_settled")


def ramp_ratio(i_after_ramp, i_after_step) -> float:
    """Starve current after a slow supply ramp over its value after an enable step."""
    return _ratio(i_after_ramp, i_after_step, "i_after_ramp", "i_after_step")


def swing_err_pct(vpp_model, vpp_tr) -> float:
    """|vpp(model) - vpp(transistors)| / vpp(transistors) x 100."""
    model = _finite(vpp_model, "vpp_model")
    return 100.0 * abs(_ratio(model, vpp_tr, "vpp_model", "vpp_tr") - 1.0)


# ----------------------------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------------------------

def settle_ns(t, x, t_en, tol: float = 0.02) -> float:
    """Settling time in ns after t_en, to within tol x |final| of the final value.

    The final value is the time-weighted mean over the last 5 % of the record. The result is
    the time after t_en from which |x - final| <= tol x |final| holds to the end of the record
    (the crossing linearly interpolated between samples); 0 if it holds from t_en on. Raises if
    it never holds, or if the final value is about zero (below 1e-6 of max|x|: a relative band
    would be meaningless).
    """
    t, x = _check_tv(t, x, "x")
    t_en = _finite(t_en, "t_en")
    tol = _finite(tol, "tol")
    if not 0 < tol < 1:
        raise MeasureError("tol must lie between 0 and 1, got %g" % tol)
    if not t[0] <= t_en < t[-1]:
        raise MeasureError("t_en %g is not inside the record [%g, %g]" % (t_en, t[0], t[-1]))
    tail_start = t[-1] - 0.05 * (t[-1] - t[0])
    tw, xw = _window(t, x, tail_start, t[-1], "x")
    final = _trapezoid(xw, tw) / (tw[-1] - tw[0])
    scale = float(np.abs(x).max())
    if not abs(final) > 1e-6 * scale:
        raise MeasureError("final value %g is about zero: no relative settling band" % final)
    band = tol * abs(final)
    tw, xw = _window(t, x, t_en, t[-1], "x")
    err = np.abs(xw - final)
    out = np.nonzero(err > band)[0]
    if out.size == 0:
        return 0.0
    k = int(out[-1])
    if k == err.size - 1:
        raise MeasureError("never settles: |x - final| exceeds %g %% of |final| at the end of the "
                           "record" % (100 * tol))
    # crossing between samples k (outside the band) and k + 1 (inside)
    e0, e1 = err[k], err[k + 1]
    frac = (e0 - band) / (e0 - e1)
    return float((tw[k] + frac * (tw[k + 1] - tw[k]) - t_en) * 1e9)


# ----------------------------------------------------------------------------------------------
# Edges and pulses of inner nodes (delay bench)
# ----------------------------------------------------------------------------------------------

def crossings(t, s, t0, t1, rising: bool) -> np.ndarray:
    """Times in [t0, t1] where s crosses zero upward (rising=True) or downward, linearly
    interpolated between samples. s is a node voltage less its threshold (which may itself move
    with a rail). A sample exactly at zero counts on the side it leaves to."""
    tw, sw = _window(t, s, t0, t1, "s")
    pos = sw > 0
    if rising:
        k = np.nonzero(~pos[:-1] & pos[1:])[0]
    else:
        k = np.nonzero(pos[:-1] & ~pos[1:])[0]
    a, b = sw[k], sw[k + 1]
    frac = np.where(b != a, a / (a - b), 0.0)
    return tw[k] + frac * (tw[k + 1] - tw[k])


def first_crossing(t, s, t0, t1, rising: bool) -> float:
    """The first crossing of `crossings`; raises if there is none in the window."""
    c = crossings(t, s, t0, t1, rising)
    if c.size == 0:
        raise MeasureError("no %s crossing in [%g, %g]" % ("rising" if rising else "falling", t0, t1))
    return float(c[0])


def low_pulse(t, s, t0, t1) -> Tuple[float, float]:
    """(start, width) in seconds of the first pulse of s below zero in [t0, t1]: its falling
    crossing and the next rising one. Raises if either is missing (no pulse, or one that does
    not end inside the window)."""
    start = first_crossing(t, s, t0, t1, rising=False)
    end = first_crossing(t, s, start, t1, rising=True)
    return start, end - start


def both_below_s(t, a, b, t0, t1, dt: float = 0.1e-12) -> float:
    """Total time in [t0, t1] during which a < 0 and b < 0 together, in seconds (each record
    resampled at dt; a and b are node voltages less their thresholds)."""
    _, au = uniform(t, a, t0, t1, dt)
    _, bu = uniform(t, b, t0, t1, dt)
    both = (au < 0) & (bu < 0)
    return float(np.count_nonzero(both[:-1] & both[1:]) * dt)
