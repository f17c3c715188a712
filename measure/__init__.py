"""Measurements of the enamel-burst UWB transmitter macro (see the architecture, "Measurements")."""

from .wave import (
    MeasureError,
    read_table,
    uniform,
    vpp,
    spectrum,
    peak_ghz,
    f10_edges_ghz,
    envelope_peak_time,
    ring_pct,
    lobes,
    energy_pj,
    idle_ua,
    first_ratio,
    ramp_ratio,
    swing_err_pct,
    settle_ns,
)
from .deck import build_search_deck, search_point

__all__ = [
    "MeasureError",
    "read_table",
    "uniform",
    "vpp",
    "spectrum",
    "peak_ghz",
    "f10_edges_ghz",
    "envelope_peak_time",
    "ring_pct",
    "lobes",
    "energy_pj",
    "idle_ua",
    "first_ratio",
    "ramp_ratio",
    "swing_err_pct",
    "settle_ns",
    "build_search_deck",
    "search_point",
]
