"""Shared pieces of the cell generators in this folder: trial overrides and the kit MOSFET line."""
import sys


def overrides(P, lists=()):
    """Apply name=value arguments of the command line to the size table P (a trial run).

    Names in `lists` take a comma-separated list of integers (unit counts); they are returned.
    """
    out = {}
    for a in sys.argv[1:]:
        k, v = a.split("=")
        if k in lists:
            out[k] = [int(x) for x in v.split(",")]
        elif k in P:
            P[k] = float(v)
        else:
            raise SystemExit(f"unknown size {k}")
    return out


def mos(name, kind, d, g, s, b, w, l, why):
    """One SKY130 1.8 V MOSFET with junction areas (0.29 um diffusion each side) and its reason."""
    w = round(w, 3)
    ad = round(w * 0.29, 4)
    pd = round(2 * (w + 0.29), 4)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 L={l} W={w} nf=1 "
            f"ad={ad} as={ad} pd={pd} ps={pd} ; {why}")
