"""Shared pieces of the whole-macro command benches (pulse, modes): deck assembly and ngspice runs.

A command bench runs in the project's root with the sign-off tool's environment: SIGNOFF_HEADER
(models, corner, .temp and .param vdd), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_DIR (this
run's folder). Every deck written here is that header, those cells, the hand-written top level
spice/uwb_tx.spice, the package of benches/package.spice and a stimulus. A run that fails in any
way raises BenchError; the bench then exits non-zero and prints no figure.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# Breakpoint spacing of the fine window (ps). Convergence check (doc/ci_time.md, "Breakpoint
# spacing"): on the delay bench's code-4 run at tt, slow_cold and fast_hot, 8 ps gave every tap
# delay, tau, impulse width and gate width within 0.06 ps and every percentage within 0.09 points
# of the run at 4 ps, as close as 4 ps came to 2 ps (0.11 ps, 0.09 points); at 10 and 12 ps the
# impulse and gate widths moved up to 0.13 and 0.24 ps. Steps after the trigger at 8 ps: 1.3 to
# 1.4 ps median, 4.3 ps largest (0.7 and 2.1 ps at 4 ps).
FINE_PS = 8


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def read(path):
    p = Path(path)
    if not p.is_file() or p.stat().st_size == 0:
        raise BenchError(f"missing or empty file: {p}")
    return p.read_text()


def macro_text():
    """The top level and the package, as text for a deck."""
    return read(ROOT / "spice" / "uwb_tx.spice") + "\n" + read(ROOT / "benches" / "package.spice") + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v}" for t, v in points) + ")"


def trig_pwl(falls_ns, low_ns=20.0, edge_ns=0.5):
    """TRIG idles high and falls at each time given (ns), staying low low_ns; real edges."""
    pts = [(0.0, "{vdd}")]
    for f in falls_ns:
        pts += [(f, "{vdd}"), (f + edge_ns, "0"), (f + low_ns, "0"), (f + low_ns + edge_ns, "{vdd}")]
    return pwl(pts)


def bits_of(code):
    """TRIM2, TRIM1, TRIM0 of a trim code 0..7."""
    return [(code >> 2) & 1, (code >> 1) & 1, code & 1]


def stimulus(code, trig, en, tstop_ns, tmax_ps, wave, saves, fine_from_ns=None, more=()):
    """Bench body: supply through the package, TRIG and EN through 50 ohm, TRIM through 1 kohm.

    With tmax_ps the whole transient is limited to that step. With fine_from_ns instead (tmax_ps
    None), the step is free (at most 1 ns) before that time and fine from it to the end: a
    time-step control source on a resistor that touches nothing of the macro, a pulse train with
    FINE_PS rise, top, fall and bottom, puts a breakpoint every FINE_PS, and ngspice cuts its step
    after each breakpoint. A zero-width 4 ps train set no usable breakpoints (steps up to 180 ps
    across the tap edges; doc/failures.md). A power-up before a trigger then costs little, and a
    run that ends where the events its figures need have ended spends no fine steps after them.

    more: further transients in the same ngspice run, each (code, tstop_ns, wave), with the same
    stimulus and time-step control; between transients only the trim sources are altered to the
    next code. The macro is set up once (about 15 s of a run) instead of once a code; each
    transient still starts from its own operating point at time 0 (EN low), and gives the same
    waveform as a run of its own (doc/ci_time.md).
    """
    bits = bits_of(code)
    lines = [
        "vsup vsup 0 {vdd}",
        "xpk outp outn vddm vssm vsup antp antn package",
        "xdut trig en trim2 trim1 trim0 outp outn vddm vssm uwb_tx",
        f"vtrig tsrc 0 {trig}",
        "rtrig tsrc trig 50",
        f"ven esrc 0 {en}",
        "ren esrc en 50",
    ]
    for name, b in zip(("trim2", "trim1", "trim0"), bits):
        lines += [f"v{name} {name}_s 0 {'{vdd}' if b else '0'}", f"r{name} {name}_s {name} 1k"]
    if fine_from_ns is not None:
        if tmax_ps is not None:
            raise BenchError("give tmax_ps or fine_from_ns, not both")
        lines += [f"vstp stp 0 pulse(0 1 {fine_from_ns:g}n {FINE_PS}p {FINE_PS}p {FINE_PS}p {4 * FINE_PS}p)",
                  "rstp stp 0 1k"]
        tran = "tran 1n {}n"
    else:
        tran = "tran 1p {}n 0 " + f"{tmax_ps}p"
    lines += [
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        tran.format(f"{tstop_ns:g}"),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {wave} " + " ".join(saves),
    ]
    for code_k, tstop_k, wave_k in more:
        # the supply's value, {vdd}, for a trim bit at 1; a vector lives in the plot of the last
        # transient, so it is read again before each one
        lines.append("let vhi = @vsup[dc]")
        for name, b in zip(("trim2", "trim1", "trim0"), bits_of(code_k)):
            lines.append(f"alter v{name} dc = " + ("$&vhi" if b else "0"))
        lines += [tran.format(f"{tstop_k:g}"), f"wrdata {wave_k} " + " ".join(saves)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text, name, folder=None):
    """Write the deck, run ngspice in batch, and raise on any sign of failure."""
    folder = Path(folder or env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=f, stderr=subprocess.STDOUT)
    out = log.read_text(errors="replace")
    bad = [l for l in out.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix|simulation interrupted|"
                        r"no such vector|aborted", l, re.I)]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck} (exit {proc.returncode}): " + "; ".join(bad[:3]))
    return folder


def header_and_cells():
    return read(env("SIGNOFF_HEADER")), read(env("SIGNOFF_NETLIST"))


def say(name, value):
    """Print one figure the way the sign-off tool reads it."""
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")
