"""Deck building for the trim search of the pulse bench.

The trim search simulates at the corner's process, with its resistor and capacitor corners and
its seed, but at 1.8 V and 27 C. It takes the sign-off header of the corner and rewrites only its
temperature line and its supply parameter; every other line (model includes, res/cap corner
includes, seed) is kept as it is. search_point reads back what a deck simulates, so the bench
can print it and fail unless it is 27 C and 1.8 V.
"""

from __future__ import annotations

import math
import re
from typing import List, Tuple

from .wave import MeasureError

_TEMP_LINE = re.compile(r"^\s*\.temp\b", re.IGNORECASE)
_PARAM_LINE = re.compile(r"^\s*\.param\b", re.IGNORECASE)
_VDD_ASSIGN = re.compile(r"(?<![\w.])vdd\s*=\s*(\{[^}]*\}|'[^']*'|[^\s;]+)", re.IGNORECASE)
_OPTION_TEMP = re.compile(r"^\s*\.options?\b.*(?<![\w.])temp\s*=", re.IGNORECASE)


def _number(value) -> str:
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError("not a finite number: %r" % value)
    return "%g" % value


def _locate(lines: List[str]) -> Tuple[int, int]:
    """Indices of the single .temp line and the single .param line that sets vdd."""
    temps = [k for k, line in enumerate(lines) if _TEMP_LINE.match(line)]
    vdds = [k for k, line in enumerate(lines)
            if _PARAM_LINE.match(line) and _VDD_ASSIGN.search(line)]
    if len(temps) != 1:
        raise MeasureError("expected exactly one .temp line, found %d" % len(temps))
    if len(vdds) != 1:
        raise MeasureError("expected exactly one `.param vdd=` line, found %d" % len(vdds))
    options = [k for k, line in enumerate(lines) if _OPTION_TEMP.match(line)]
    if options:
        raise MeasureError("line %d sets the temperature in .option as well: %r"
                           % (options[0] + 1, lines[options[0]].strip()))
    return temps[0], vdds[0]


def _value(text: str, what: str) -> float:
    text = text.strip().strip("{}'").strip()
    try:
        value = float(text)
    except ValueError as exc:
        raise MeasureError("%s is not a number: %r" % (what, text)) from exc
    if not math.isfinite(value):
        raise MeasureError("%s is not finite: %r" % (what, text))
    return value


def build_search_deck(header_text: str, temp_c: float = 27.0, vdd: float = 1.8) -> str:
    """The header with `.temp <temp_c>` and `vdd=<vdd>` in place of its own values.

    Only the .temp line and the value of vdd in its .param line change; every other line and
    every line ending is kept. Raises MeasureError unless the header holds exactly one .temp line
    and exactly one .param line setting vdd (and no .option temp=).
    """
    lines = header_text.splitlines(keepends=True)
    k_temp, k_vdd = _locate(lines)
    temp_text, vdd_text = _number(temp_c), _number(vdd)

    def ending(line: str) -> str:
        return line[len(line.rstrip("\r\n")):]

    lines[k_temp] = ".temp %s%s" % (temp_text, ending(lines[k_temp]))
    lines[k_vdd] = _VDD_ASSIGN.sub("vdd=%s" % vdd_text, lines[k_vdd], count=1)
    deck = "".join(lines)
    if search_point(deck) != (float(temp_text), float(vdd_text)):
        raise MeasureError("rewritten deck does not read back as %s C, %s V" % (temp_text, vdd_text))
    return deck


def search_point(deck_text: str) -> Tuple[float, float]:
    """(temperature in C, vdd in V) that a deck simulates, from its .temp and .param vdd lines."""
    lines = deck_text.splitlines()
    k_temp, k_vdd = _locate(lines)
    fields = lines[k_temp].split()
    if len(fields) < 2:
        raise MeasureError(".temp line holds no value: %r" % lines[k_temp])
    temp = _value(fields[1], "temperature")
    vdd = _value(_VDD_ASSIGN.search(lines[k_vdd]).group(1), "vdd")
    return temp, vdd
