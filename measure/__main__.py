"""Command line: figures of one burst from an ngspice wrdata table.

    python3 -m measure burst FILE --p 'v(antp)' --n 'v(antn)' --t0 T --t1 T \
        --t-fall T --t-next-fall T

v = p - n (or p alone without --n). vpp, peak_ghz and the -10 dB edges are taken over the burst
window [t0, t1]; ring_pct and lobes over the trigger period [t_fall, t_next_fall]. Prints one
`name = number` line per figure, only once every figure has been made; on any failure it prints
nothing on stdout, the error on stderr, and exits with status 1. Times are in seconds and may
carry a SPICE scale suffix (f, p, n, u, m), e.g. 300n.
"""

from __future__ import annotations

import argparse
import re
import sys

from .wave import MeasureError, f10_edges_ghz, lobes, peak_ghz, read_table, ring_pct, vpp

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _time(text: str) -> float:
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError("not a time: %r" % text)
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="python3 -m measure",
                                     description="Measurements of the enamel-burst transmitter.")
    sub = parser.add_subparsers(dest="command", required=True)
    burst = sub.add_parser("burst", help="figures of one burst at the antenna")
    burst.add_argument("file", help="ngspice wrdata table (wr_singlescale, wr_vecnames)")
    burst.add_argument("--p", required=True, help="column of the positive antenna node")
    burst.add_argument("--n", default=None, help="column of the negative antenna node")
    burst.add_argument("--t0", type=_time, required=True, help="burst window start")
    burst.add_argument("--t1", type=_time, required=True, help="burst window end")
    burst.add_argument("--t-fall", type=_time, required=True, help="falling trigger edge")
    burst.add_argument("--t-next-fall", type=_time, required=True, help="next falling trigger edge")
    return parser


def _burst(args) -> list:
    columns = [args.p] + ([args.n] if args.n else [])
    table = read_table(args.file, columns)
    t = table["time"]
    v = table[args.p] - table[args.n] if args.n else table[args.p]
    lo, hi = f10_edges_ghz(t, v, args.t0, args.t1)
    return [
        ("vpp", "%.6g" % vpp(t, v, args.t0, args.t1)),
        ("peak_ghz", "%.6g" % peak_ghz(t, v, args.t0, args.t1)),
        ("f10_lo_ghz", "%.6g" % lo),
        ("f10_hi_ghz", "%.6g" % hi),
        ("ring_pct", "%.6g" % ring_pct(t, v, args.t_fall, args.t_next_fall)),
        ("lobes", "%d" % lobes(t, v, args.t_fall, args.t_next_fall)),
    ]


def main(argv=None) -> int:
    args = _parser().parse_args(argv)
    try:
        figures = _burst(args)
    except MeasureError as exc:
        print("measure: error: %s" % exc, file=sys.stderr)
        return 1
    sys.stdout.write("".join("%s = %s\n" % item for item in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
