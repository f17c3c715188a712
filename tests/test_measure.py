"""Tests of the measurements (measure.wave and the `python3 -m measure` command line).

The reference signal is the specification's Gaussian-modulated cosine
    x(t) = exp(-t^2 / (2 sigma^2)) cos(2 pi f t) / (sigma sqrt(2 pi)),
scaled to volts by amp sigma sqrt(2 pi) (so its largest value is amp), centred at tc, and sampled
on non-uniform time steps as ngspice writes them (random steps of 0.3 to 1.7 ps, with now and then
a 10 fs step as at a breakpoint). Its Fourier transform is known in closed form,
    X(nu) = amp sigma sqrt(2 pi) / 2 x [G(nu - f) + G(nu + f)],  G(nu) = exp(-2 pi^2 sigma^2 nu^2),
so the spectral peak and the -10 dB edges are computed from it here (the image term G(nu + f)
included) and compared with the measured figures.

Files under tests/cases/ are the project's own: ok.txt holds 24 rows of an ngspice wrdata table
written by a scratch RC deck (no device models), and the other files are damaged copies of it.
"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

import measure
from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"

AMP = 0.6                   # V, largest value of the reference pulse
GHZ_TOL = 1e-3              # 1 MHz: a tenth of a 10 MHz bin; measured error is below 0.2 MHz
BAD_FILES = ["empty.txt", "header_only.txt", "truncated.txt", "truncated_last_value.txt",
             "short_row.txt", "garbled.txt", "nan.txt", "time_back.txt"]


# ----------------------------------------------------------------------------------------------
# Reference signals
# ----------------------------------------------------------------------------------------------

def ngspice_times(t0, t1, seed=1, step_lo=0.3e-12, step_hi=1.7e-12, keep=()):
    """Non-uniform, strictly increasing time points from t0 to t1 (both included)."""
    rng = np.random.default_rng(seed)
    n = int((t1 - t0) / (0.5 * (step_lo + step_hi)) * 1.1) + 10
    steps = rng.uniform(step_lo, step_hi, n)
    steps[rng.random(n) < 0.01] = 1e-14
    t = t0 + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t1 - 0.5 * step_lo]
    t = np.union1d(np.append(t, t1), np.asarray(keep, dtype=float))
    return t


def spec_pulse(t, f, sigma, tc, amp=AMP):
    """The specification's x(t - tc), scaled to volts so that its largest value is amp."""
    u = t - tc
    x = np.exp(-u ** 2 / (2 * sigma ** 2)) * np.cos(2 * np.pi * f * u) / (sigma * math.sqrt(2 * math.pi))
    return amp * sigma * math.sqrt(2 * math.pi) * x


def bump(t, tc, width, height):
    """A one-signed Gaussian lobe of the given height."""
    return height * np.exp(-(t - tc) ** 2 / (2 * width ** 2))


def analytic_mag(nu, f, sigma):
    """|X(nu)| of the reference pulse, up to a constant factor."""
    return (np.exp(-2 * np.pi ** 2 * sigma ** 2 * (nu - f) ** 2)
            + np.exp(-2 * np.pi ** 2 * sigma ** 2 * (nu + f) ** 2))


def analytic_peak_hz(f, sigma):
    res = minimize_scalar(lambda nu: -analytic_mag(nu, f, sigma), bounds=(0.5 * f, 1.5 * f),
                          method="bounded", options={"xatol": 1.0})
    return res.x


def analytic_edges_hz(f, sigma, drop_db=10.0):
    peak = analytic_peak_hz(f, sigma)
    thr = analytic_mag(peak, f, sigma) * 10 ** (-drop_db / 20)
    lo = brentq(lambda nu: analytic_mag(nu, f, sigma) - thr, 0.0, peak, xtol=1.0)
    hi = brentq(lambda nu: analytic_mag(nu, f, sigma) - thr, peak, 4 * f, xtol=1.0)
    return lo, hi


def analytic_vpp(f, sigma, amp=AMP):
    """max - min of the reference pulse: amp at the centre, minus the first negative lobe."""
    res = minimize_scalar(lambda u: math.exp(-u ** 2 / (2 * sigma ** 2)) * math.cos(2 * math.pi * f * u),
                          bounds=(0.2 / f, 0.8 / f), method="bounded", options={"xatol": 1e-18})
    return amp * (1.0 - res.fun)


# 4 GHz sits on a 10 MHz bin; 4.005 and 5.9963 GHz fall between bins (the parabola must refine);
# at 2.5 GHz and 150 ps the image term moves the low edge by 14 MHz from the closed form.
PULSES = [(4e9, 150e-12), (4.005e9, 150e-12), (3.1e9, 220e-12), (2.5e9, 150e-12), (5.9963e9, 100e-12)]
TC = 5e-9


@pytest.fixture(scope="module")
def times():
    return ngspice_times(0.0, 10e-9, seed=7)


# ----------------------------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("f,sigma", PULSES)
@pytest.mark.parametrize("sign", [1, -1])
def test_peak_ghz_matches_analytic_peak(times, f, sigma, sign):
    v = sign * spec_pulse(times, f, sigma, TC)
    got = measure.peak_ghz(times, v, TC - 2e-9, TC + 2e-9)
    assert got == pytest.approx(analytic_peak_hz(f, sigma) / 1e9, abs=GHZ_TOL)


def test_peak_ghz_over_a_whole_trigger_period(times):
    """A window longer than 1/bin (100 ns) keeps the peak: the padding never cuts the record."""
    t = ngspice_times(0.0, 150e-9, seed=3, step_lo=50e-12, step_hi=150e-12, keep=())
    t = np.union1d(t, ngspice_times(70e-9, 80e-9, seed=4))
    v = spec_pulse(t, 4e9, 150e-12, 75e-9)
    assert measure.peak_ghz(t, v, 0.0, 150e-9) == pytest.approx(
        analytic_peak_hz(4e9, 150e-12) / 1e9, abs=GHZ_TOL)


def test_spectrum_bins_are_10_mhz(times):
    v = spec_pulse(times, 4e9, 150e-12, TC)
    freq, mag = measure.spectrum(times, v, TC - 2e-9, TC + 2e-9)
    assert freq[0] == 0.0
    assert freq[1] == pytest.approx(10e6, rel=1e-9)
    assert freq.shape == mag.shape
    # scaled as the continuous transform: |X(f)| = amp sigma sqrt(2 pi) / 2 at the peak
    k = int(np.argmax(mag))
    assert mag[k] == pytest.approx(AMP * 150e-12 * math.sqrt(2 * math.pi) / 2, rel=1e-3)


@pytest.mark.parametrize("f,sigma", PULSES)
@pytest.mark.parametrize("sign", [1, -1])
def test_f10_edges_match_analytic_edges(times, f, sigma, sign):
    v = sign * spec_pulse(times, f, sigma, TC)
    lo, hi = measure.f10_edges_ghz(times, v, TC - 2e-9, TC + 2e-9)
    a_lo, a_hi = analytic_edges_hz(f, sigma)
    assert lo < hi
    assert lo == pytest.approx(a_lo / 1e9, abs=GHZ_TOL)
    assert hi == pytest.approx(a_hi / 1e9, abs=GHZ_TOL)


def test_f10_edges_closed_form_for_a_gaussian(times):
    """Image term negligible at 4 GHz, 150 ps: the edges are f -+ sigma_f sqrt(2 ln 10^0.5),
    sigma_f = 1 / (2 pi sigma), from exp(-2 pi^2 sigma^2 d^2) = 10^-0.5."""
    f, sigma = 4e9, 150e-12
    d = math.sqrt(2 * math.log(10 ** 0.5)) / (2 * math.pi * sigma)
    a_lo, a_hi = analytic_edges_hz(f, sigma)
    assert a_lo == pytest.approx(f - d, abs=1e3)
    assert a_hi == pytest.approx(f + d, abs=1e3)
    lo, hi = measure.f10_edges_ghz(times, spec_pulse(times, f, sigma, TC), TC - 2e-9, TC + 2e-9)
    assert (lo, hi) == (pytest.approx((f - d) / 1e9, abs=GHZ_TOL), pytest.approx((f + d) / 1e9, abs=GHZ_TOL))


@pytest.mark.parametrize("sign", [1, -1])
def test_f10_band_down_to_dc_gives_a_zero_low_edge(times, sign):
    """Design review R15: at 2 GHz and 150 ps |X(0)| is only 9.8 dB below the peak, so the
    spectrum stays within 10 dB of its peak down to DC: the low edge is 0 GHz, and the high edge
    is still the analytic one."""
    f, sigma = 2e9, 150e-12
    g0 = analytic_mag(0.0, f, sigma) / analytic_mag(analytic_peak_hz(f, sigma), f, sigma)
    assert -10.0 < 20 * math.log10(g0) < -9.0   # the case is what it claims to be
    v = sign * spec_pulse(times, f, sigma, TC)
    lo, hi = measure.f10_edges_ghz(times, v, TC - 2e-9, TC + 2e-9)
    peak = analytic_peak_hz(f, sigma)
    thr = analytic_mag(peak, f, sigma) * 10 ** -0.5
    a_hi = brentq(lambda nu: analytic_mag(nu, f, sigma) - thr, peak, 4 * f, xtol=1.0)
    assert lo == 0.0
    assert hi == pytest.approx(a_hi / 1e9, abs=GHZ_TOL)


def test_f10_band_just_above_dc_keeps_its_low_edge(times):
    """At 2.2 GHz and 150 ps |X(0)| is more than 10 dB down: the low edge lies above DC (not 0)."""
    f, sigma = 2.2e9, 150e-12
    lo, _ = measure.f10_edges_ghz(times, spec_pulse(times, f, sigma, TC), TC - 2e-9, TC + 2e-9)
    assert lo == pytest.approx(analytic_edges_hz(f, sigma)[0] / 1e9, abs=GHZ_TOL)
    assert lo > 0.05


def test_spectrum_of_silence_raises(times):
    with pytest.raises(MeasureError):
        measure.peak_ghz(times, np.zeros_like(times), 1e-9, 9e-9)


# ----------------------------------------------------------------------------------------------
# Swing, envelope, resampling
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("f,sigma", PULSES)
@pytest.mark.parametrize("sign", [1, -1])
def test_vpp_matches_analytic(times, f, sigma, sign):
    v = sign * spec_pulse(times, f, sigma, TC)
    # the positive and negative extremes differ (amp against about 0.7 amp at 4 GHz)
    assert measure.vpp(times, v, 0.0, 10e-9) == pytest.approx(analytic_vpp(f, sigma), rel=1e-3)


def test_vpp_only_in_its_window(times):
    v = spec_pulse(times, 4e9, 150e-12, TC)
    assert measure.vpp(times, v, 0.0, TC - 1.5e-9) < 1e-6
    # window edges are interpolated: a ramp measured between two sample points
    ramp = 2.0 * times / 1e-9
    assert measure.vpp(times, ramp, 1.23456e-9, 3.45678e-9) == pytest.approx(2 * 2.22222, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tc", [4.2e-9, 5.3e-9])
def test_envelope_peak_time(times, sign, tc):
    v = sign * spec_pulse(times, 4e9, 150e-12, tc)
    assert measure.envelope_peak_time(times, v, 1e-9, 9e-9) == pytest.approx(tc, abs=1e-12)


def test_uniform_grid_is_linear_interpolation(times):
    ramp = 3.0 * times + 0.5
    grid, vals = measure.uniform(times, ramp, 1e-9, 2e-9, dt=1e-12)
    assert grid.size == 1001
    assert np.allclose(np.diff(grid), 1e-12, rtol=1e-9, atol=0)
    assert grid[0] == 1e-9 and grid[-1] == pytest.approx(2e-9, abs=1e-21)
    assert np.allclose(vals, 3.0 * grid + 0.5, rtol=0, atol=1e-12)


def test_window_outside_record_or_empty_raises(times):
    v = spec_pulse(times, 4e9, 150e-12, TC)
    for t0, t1 in [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)]:
        with pytest.raises(MeasureError):
            measure.vpp(times, v, t0, t1)


def test_bad_arrays_raise(times):
    v = spec_pulse(times, 4e9, 150e-12, TC)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        measure.vpp(times, bad, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        measure.vpp(times[::-1], v, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        measure.vpp(times[:-1], v, 1e-9, 9e-9)


# ----------------------------------------------------------------------------------------------
# Ringing
# ----------------------------------------------------------------------------------------------

T_FALL, T_RISE, T_NEXT = 3e-9, 12e-9, 20e-9


@pytest.fixture(scope="module")
def period_times():
    return ngspice_times(T_FALL, T_NEXT, seed=11, keep=[TC])


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_clean_pulse_is_zero(period_times, sign):
    v = sign * spec_pulse(period_times, 4e9, 150e-12, TC)
    assert measure.ring_pct(period_times, v, T_FALL, T_NEXT) < 0.01


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tail_sign", [1, -1])
def test_ring_tail_after_3_ns_is_caught(period_times, sign, tail_sign):
    t = period_times
    v = sign * spec_pulse(t, 4e9, 150e-12, TC) + tail_sign * bump(t, TC + 3e-9, 0.3e-9, 0.15 * AMP)
    assert measure.ring_pct(t, v, T_FALL, T_NEXT) == pytest.approx(15.0, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_lobe_after_the_trigger_rising_edge_is_caught(period_times, sign):
    """The window runs to the next falling edge, through the rising edge at T_RISE."""
    t = period_times
    v = spec_pulse(t, 4e9, 150e-12, TC) + sign * bump(t, T_RISE + 1e-9, 0.1e-9, 0.15 * AMP)
    assert measure.ring_pct(t, v, T_FALL, T_NEXT) == pytest.approx(15.0, abs=0.05)
    assert measure.ring_pct(t, -v, T_FALL, T_NEXT) == pytest.approx(15.0, abs=0.05)


def test_ring_window_starts_2_ns_after_the_envelope_peak(period_times):
    """A lobe 1.5 ns after the envelope peak is not ringing; one 2.5 ns after it is. The
    falling edge is 2 ns before the peak, so a window from t_fall + 2 ns would catch both."""
    t = period_times
    v = spec_pulse(t, 4e9, 150e-12, TC)
    early = v + bump(t, TC + 1.5e-9, 0.05e-9, 0.3 * AMP)
    late = v + bump(t, TC + 2.5e-9, 0.05e-9, 0.3 * AMP)
    assert measure.ring_pct(t, early, TC - 2e-9, T_NEXT) < 0.01
    assert measure.ring_pct(t, late, TC - 2e-9, T_NEXT) == pytest.approx(30.0, abs=0.05)


def test_ring_empty_window_raises(period_times):
    v = spec_pulse(period_times, 4e9, 150e-12, TC)
    with pytest.raises(MeasureError, match="empty"):
        measure.ring_pct(period_times, v, T_FALL, TC + 1.5e-9)
    with pytest.raises(MeasureError):
        measure.ring_pct(period_times, v, T_NEXT, T_FALL)


# ----------------------------------------------------------------------------------------------
# Lobes
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_lobes_of_a_five_lobe_burst(period_times, sign):
    """At 4 GHz and 150 ps the lobes at k x 125 ps weigh 1, 0.71, 0.25, 0.044: five above 10 %."""
    v = sign * spec_pulse(period_times, 4e9, 150e-12, TC)
    assert measure.lobes(period_times, v, T_FALL, T_NEXT) == 5


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("extra_sign", [1, -1])
def test_lobes_extra_lobe_after_the_burst(period_times, sign, extra_sign):
    t = period_times
    v = sign * spec_pulse(t, 4e9, 150e-12, TC) + extra_sign * bump(t, T_RISE + 1e-9, 0.1e-9, 0.15 * AMP)
    assert measure.lobes(t, v, T_FALL, T_NEXT) == 6


def test_lobes_threshold_is_10_pct_of_the_peak(period_times):
    t = period_times
    v = spec_pulse(t, 4e9, 150e-12, TC)
    assert measure.lobes(t, v + bump(t, 9e-9, 0.1e-9, 0.09 * AMP), T_FALL, T_NEXT) == 5
    assert measure.lobes(t, v + bump(t, 9e-9, 0.1e-9, 0.11 * AMP), T_FALL, T_NEXT) == 6
    assert measure.lobes(t, -v - bump(t, 9e-9, 0.1e-9, 0.11 * AMP), T_FALL, T_NEXT) == 6


def test_lobes_runs_and_sign_changes():
    t = np.arange(9) * 1e-12
    # a sign change between two samples ends an excursion
    assert measure.lobes(t, np.array([0, 1, 1, -1, -1, 1, 0, 0, 0.0]), 0, 8e-12) == 3
    # a drop below the threshold ends it, even when the sign repeats
    assert measure.lobes(t, np.array([0, 1, 0.05, 1, 0, 0.5, 0, -0.2, 0.0]), 0, 8e-12) == 4
    assert measure.lobes(t, np.zeros(9), 0, 8e-12) == 0
    # an absolute floor for silent records
    assert measure.lobes(t, np.array([0, 1e-3, -1e-3, 0, 0, 0, 0, 0, 0.0]), 0, 8e-12, v_min=0.05) == 0


# ----------------------------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------------------------

def rect_current(i_idle=30e-6, i_pulse=5e-3, t_on=100e-9, width=2e-9, edge=1e-12):
    """Idle current plus a rectangular pulse; coarse steps while idle, fine ones around the edges."""
    t = np.union1d(np.arange(0, 301) * 1e-9, ngspice_times(t_on - 0.1e-9, t_on + width + 0.1e-9, seed=5))
    t = np.union1d(t, [t_on, t_on + edge, t_on + width, t_on + width + edge])
    i = i_idle + i_pulse * np.clip(np.minimum((t - t_on) / edge, (t_on + width + edge - t) / edge), 0, 1)
    return t, i


def test_energy_of_a_rectangular_pulse():
    t, i = rect_current()
    # 1.8 V x 5 mA x 2 ns (1 ps edges: 2 ns between half points) = 18 pJ
    assert measure.energy_pj(t, i, 1.8, 95e-9, 150e-9, 30e-6) == pytest.approx(18.0, rel=1e-6)
    # without the idle current subtracted: + 1.8 V x 30 uA x 55 ns
    assert measure.energy_pj(t, i, 1.8, 95e-9, 150e-9, 0.0) == pytest.approx(18.0 + 2.97, rel=1e-6)
    # the window end is interpolated: half the pulse
    assert measure.energy_pj(t, i, 1.8, 95e-9, 101.0005e-9, 30e-6) == pytest.approx(9.0, rel=1e-6)
    assert measure.energy_pj(t, i, 1.62, 95e-9, 150e-9, 30e-6) == pytest.approx(16.2, rel=1e-6)


def test_energy_bad_supply_raises():
    t, i = rect_current()
    for vdd in [0.0, -1.8, float("nan")]:
        with pytest.raises(MeasureError):
            measure.energy_pj(t, i, vdd, 95e-9, 150e-9, 30e-6)


def test_idle_is_a_time_weighted_mean():
    # 20 uA with a 1 mA, 1 ns pulse (1 ps edges) inside [200, 290] ns, sampled 100 times more
    # densely than the rest: the time mean is 20 + 1000 / 90 uA; a plain sample mean is near 500 uA.
    corners_t = [0.0, 250e-9, 250.001e-9, 251e-9, 251.001e-9, 400e-9]
    corners_i = [20e-6, 20e-6, 1020e-6, 1020e-6, 20e-6, 20e-6]
    t = np.union1d(np.union1d(np.arange(0, 401) * 1e-9, np.linspace(250e-9, 251e-9, 1001)), corners_t)
    i = np.interp(t, corners_t, corners_i)
    assert np.mean(i[(t >= 200e-9) & (t <= 290e-9)]) > 400e-6
    assert measure.idle_ua(t, i, 200e-9, 290e-9) == pytest.approx(20.0 + 1000.0 / 90.0, rel=1e-6)
    assert measure.idle_ua(t, i, 200e-9, 240e-9) == pytest.approx(20.0, rel=1e-9)
    assert measure.idle_ua(t, i, 200e-9, 250.5005e-9) == pytest.approx(
        20.0 + 1000.0 * 0.5e-9 / 50.5005e-9, rel=1e-6)


# ----------------------------------------------------------------------------------------------
# Ratios
# ----------------------------------------------------------------------------------------------

def test_ratios_in_both_orders():
    assert measure.first_ratio(0.95, 1.0) == pytest.approx(0.95)
    assert measure.first_ratio(1.0, 0.95) == pytest.approx(1.0 / 0.95)
    assert measure.ramp_ratio(0.8, 1.0) == pytest.approx(0.8)
    assert measure.ramp_ratio(1.0, 0.8) == pytest.approx(1.25)
    assert measure.swing_err_pct(1.1, 1.0) == pytest.approx(10.0)
    assert measure.swing_err_pct(1.0, 1.1) == pytest.approx(100.0 / 11.0)
    assert measure.swing_err_pct(0.9, 1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("func", [measure.first_ratio, measure.ramp_ratio, measure.swing_err_pct])
@pytest.mark.parametrize("den", [0.0, -1.0, float("nan"), float("inf"), None, "x"])
def test_ratio_bad_denominator_raises(func, den):
    with pytest.raises(MeasureError):
        func(1.0, den)


@pytest.mark.parametrize("func", [measure.first_ratio, measure.ramp_ratio, measure.swing_err_pct])
def test_ratio_bad_numerator_raises(func):
    with pytest.raises(MeasureError):
        func(float("nan"), 1.0)


# ----------------------------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------------------------

TAU, T_EN = 20e-9, 10e-9


def first_order_step(final=40e-6, t_end=410e-9):
    t = ngspice_times(0.0, t_end, seed=2, step_lo=0.05e-9, step_hi=0.5e-9, keep=[T_EN])
    x = final * (1.0 - np.exp(-np.clip(t - T_EN, 0.0, None) / TAU))
    return t, x


@pytest.mark.parametrize("final", [40e-6, -40e-6])
def test_settle_of_a_first_order_step(final):
    t, x = first_order_step(final)
    assert measure.settle_ns(t, x, T_EN) == pytest.approx(TAU * math.log(1 / 0.02) * 1e9, abs=0.05)
    assert measure.settle_ns(t, x, T_EN, tol=0.05) == pytest.approx(TAU * math.log(1 / 0.05) * 1e9, abs=0.05)


def test_settle_counts_from_the_last_excursion():
    """Inside the 2 % band from 78 ns on, then out of it from 150 to 151 ns after enable:
    settled only from 151 ns on."""
    t, _ = first_order_step()
    t = np.union1d(t, [160e-9, 161e-9 - 1e-12, 161e-9])
    x = 40e-6 * (1.0 - np.exp(-np.clip(t - T_EN, 0.0, None) / TAU))
    x = np.where((t > 160e-9) & (t < 161e-9), 1.1 * 40e-6, x)
    assert measure.settle_ns(t, x, T_EN) == pytest.approx(151.0, abs=0.002)


def test_settle_never_or_zero_raises():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="never"):
        measure.settle_ns(t, 1e-6 * t / 100e-9, 10e-9)            # still ramping at the end
    with pytest.raises(MeasureError, match="zero"):
        measure.settle_ns(t, 1e-6 * np.exp(-t / 5e-9), 10e-9)     # decays to zero
    with pytest.raises(MeasureError):
        measure.settle_ns(t, np.ones_like(t), 200e-9)             # enable after the record


def test_settle_already_settled_is_zero():
    t = np.linspace(0, 100e-9, 1001)
    assert measure.settle_ns(t, np.full_like(t, 3e-6), 10e-9) == 0.0


# ----------------------------------------------------------------------------------------------
# Reading tables
# ----------------------------------------------------------------------------------------------

def test_read_table_ok():
    table = measure.read_table(CASES / "ok.txt", ["v(antp)", "V(ANTN)", "i(vdd_src)"])
    assert set(table) == {"time", "v(antp)", "V(ANTN)", "i(vdd_src)"}
    assert table["time"].size == 24
    assert table["time"][0] == 3.00097500e-07 and table["time"][-1] == 3.00120500e-07
    assert table["v(antp)"][0] == 1.03564254e+00 and table["v(antp)"][-1] == 9.81758020e-01
    assert table["V(ANTN)"][-1] == 1.00518499e+00
    assert np.all(table["i(vdd_src)"] == -1.8e-3)


def test_read_table_missing_column_raises():
    with pytest.raises(MeasureError, match="v\\(antx\\)"):
        measure.read_table(CASES / "ok.txt", ["v(antp)", "v(antx)"])


@pytest.mark.parametrize("name", BAD_FILES + ["does_not_exist.txt"])
def test_read_table_bad_file_raises(name):
    assert (CASES / name).exists() == (name != "does_not_exist.txt")
    with pytest.raises(MeasureError, match=name.replace(".", "\\.")):
        measure.read_table(CASES / name, ["v(antp)", "v(antn)"])


# ----------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------

def write_wrdata(path, t, columns):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames) with 9 significant digits."""
    names = ["time"] + list(columns)
    data = np.column_stack([t] + [columns[k] for k in columns])
    with open(path, "w") as handle:
        handle.write(" " + "".join("%-16s" % n for n in names) + "\n")
        for row in data:
            handle.write("".join("% .8e " % x for x in row) + "\n")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


BURST_ARGS = ["--p", "v(antp)", "--n", "v(antn)", "--t0", "3n", "--t1", "7n",
              "--t-fall", "3e-9", "--t-next-fall", "20n"]


def parse_figures(stdout):
    lines = stdout.strip().split("\n")
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["vpp", "peak_ghz", "f10_lo_ghz", "f10_hi_ghz", "ring_pct", "lobes"]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.fixture(scope="module")
def burst_files(tmp_path_factory, period_times):
    t = period_times
    v = spec_pulse(t, 4e9, 150e-12, TC)
    out = {}
    for name, diff in [("clean", v), ("edge_lobe", v + bump(t, T_RISE + 1e-9, 0.1e-9, 0.15 * AMP))]:
        path = tmp_path_factory.mktemp("burst") / ("%s.txt" % name)
        write_wrdata(path, t, {"v(antp)": 0.9 + diff / 2, "v(antn)": 0.9 - diff / 2,
                               "i(vdd_src)": np.full_like(t, -30e-6)})
        out[name] = path
    return out


def test_cli_burst_figures(burst_files):
    res = run_cli("burst", burst_files["clean"], *BURST_ARGS)
    assert res.returncode == 0, res.stderr
    fig = parse_figures(res.stdout)
    a_lo, a_hi = analytic_edges_hz(4e9, 150e-12)
    assert fig["vpp"] == pytest.approx(analytic_vpp(4e9, 150e-12), rel=1e-3)
    assert fig["peak_ghz"] == pytest.approx(analytic_peak_hz(4e9, 150e-12) / 1e9, abs=GHZ_TOL)
    assert fig["f10_lo_ghz"] == pytest.approx(a_lo / 1e9, abs=GHZ_TOL)
    assert fig["f10_hi_ghz"] == pytest.approx(a_hi / 1e9, abs=GHZ_TOL)
    assert fig["ring_pct"] < 0.01
    assert fig["lobes"] == 5
    # the other polarity: the same figures
    swapped = ["--p", "v(antn)", "--n", "v(antp)"] + BURST_ARGS[4:]
    res2 = run_cli("burst", burst_files["clean"], *swapped)
    assert res2.returncode == 0, res2.stderr
    fig2 = parse_figures(res2.stdout)
    for name in fig:
        assert fig2[name] == pytest.approx(fig[name], rel=1e-4, abs=1e-4)


def test_cli_burst_with_a_lobe_after_the_rising_edge(burst_files):
    res = run_cli("burst", burst_files["edge_lobe"], *BURST_ARGS)
    assert res.returncode == 0, res.stderr
    fig = parse_figures(res.stdout)
    assert fig["ring_pct"] == pytest.approx(15.0, abs=0.05)
    assert fig["lobes"] == 6


@pytest.mark.parametrize("name", BAD_FILES + ["does_not_exist.txt"])
def test_cli_bad_file_prints_no_figure(name):
    res = run_cli("burst", CASES / name, *BURST_ARGS)
    assert res.returncode != 0
    assert res.stdout == ""
    assert "error" in res.stderr and name in res.stderr


def test_cli_failure_after_some_figures_prints_none(burst_files):
    """vpp and the spectrum can be made, ringing cannot (window ends before peak + 2 ns)."""
    args = BURST_ARGS[:-1] + ["6n"]
    res = run_cli("burst", burst_files["clean"], *args)
    assert res.returncode != 0
    assert res.stdout == ""
    assert "empty ringing window" in res.stderr


def test_cli_missing_column_prints_no_figure(burst_files):
    res = run_cli("burst", burst_files["clean"], "--p", "v(out)", *BURST_ARGS[2:])
    assert res.returncode != 0
    assert res.stdout == ""
    assert "v(out)" in res.stderr


# ----------------------------------------------------------------------------------------------
# Edges and pulses of inner nodes (delay bench)
# ----------------------------------------------------------------------------------------------

def smooth_low_pulse(t, start, width, edge=20e-12, rail=1.5):
    """A node that falls from rail to 0 at `start` and rises back at start + width, with
    raised-cosine edges of `edge` (10-90 % about 0.6 x edge) centred on those times, less rail/2:
    its zero crossings are exactly start and start + width."""
    def step(u):  # 0 before -edge/2, 1 after +edge/2
        x = np.clip(u / edge + 0.5, 0.0, 1.0)
        return 0.5 - 0.5 * np.cos(np.pi * x)
    v = rail * (1.0 - step(t - start) + step(t - start - width))
    return v - rail / 2


@pytest.mark.parametrize("start,width", [(1.2e-9, 113e-12), (1.5e-9, 87.3e-12)])
def test_low_pulse_start_and_width(times, start, width):
    s = smooth_low_pulse(times, start, width)
    t0, w = measure.wave.low_pulse(times, s, 1e-9, 3e-9)
    assert t0 == pytest.approx(start, abs=0.05e-12)
    assert w == pytest.approx(width, abs=0.1e-12)


def test_crossings_both_directions_and_order(times):
    s = np.sin(2 * np.pi * 1e9 * (times - 0.25e-9))       # zeros at 0.25 + k/2 ns
    up = measure.wave.crossings(times, s, 0.1e-9, 3.1e-9, rising=True)
    down = measure.wave.crossings(times, s, 0.1e-9, 3.1e-9, rising=False)
    np.testing.assert_allclose(up, [0.25e-9, 1.25e-9, 2.25e-9], atol=0.01e-12)
    np.testing.assert_allclose(down, [0.75e-9, 1.75e-9, 2.75e-9], atol=0.01e-12)
    assert measure.wave.first_crossing(times, s, 0.5e-9, 3e-9, rising=True) == pytest.approx(1.25e-9, abs=0.01e-12)


def test_no_crossing_raises(times):
    with pytest.raises(MeasureError, match="no falling"):
        measure.wave.first_crossing(times, np.ones_like(times), 1e-9, 2e-9, rising=False)
    # a pulse that has not ended inside the window
    s = smooth_low_pulse(times, 1.9e-9, 300e-12)
    with pytest.raises(MeasureError, match="no rising"):
        measure.wave.low_pulse(times, s, 1e-9, 2e-9)


@pytest.mark.parametrize("overlap", [0.0, 7e-12, 25e-12])
def test_both_below_measures_the_overlap_in_both_orders(times, overlap):
    a = smooth_low_pulse(times, 2.0e-9, 110e-12)
    b = smooth_low_pulse(times, 2.11e-9 - overlap, 110e-12)
    for x, y in ((a, b), (b, a)):
        got = measure.wave.both_below_s(times, x, y, 1e-9, 4e-9)
        assert got == pytest.approx(overlap, abs=0.3e-12)
