"""Tests of the trim-search deck builder (measure.deck).

tests/cases/header_slow_hot.spice is our own file: the model header that the sign-off tool writes
for this project's slow_hot corner (ss, res high, cap high, 85 C, 1.62 V, seed 1).
"""

import pathlib

import pytest

from measure import MeasureError, build_search_deck, search_point

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def header():
    return (CASES / "header_slow_hot.spice").read_text()


def test_header_reads_as_slow_hot(header):
    assert search_point(header) == (85.0, 1.62)


def test_search_deck_keeps_corner_includes_and_seed(header):
    deck = build_search_deck(header)
    lines = deck.splitlines()
    for kept in ["parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                 "corners/ss.spice", "rescap/res_high__cap_high.spice",
                 "rescap/res_high__cap_high__lin.spice"]:
        assert sum(kept in line for line in lines) == 1, kept
    assert ".option seed=1" in [line.strip() for line in lines]
    assert not any("res_low" in line or "cap_low" in line for line in lines)


def test_search_deck_replaces_temperature_and_vdd(header):
    deck = build_search_deck(header)
    lines = [line.strip() for line in deck.splitlines()]
    assert lines.count(".temp 27") == 1
    assert lines.count(".param vdd=1.8") == 1
    assert ".temp 85" not in lines and not any("1.62" in line for line in lines)
    assert search_point(deck) == (27.0, 1.8)


def test_search_deck_changes_only_two_lines(header):
    old = header.splitlines(keepends=True)
    new = build_search_deck(header).splitlines(keepends=True)
    assert len(new) == len(old)
    changed = [k for k in range(len(old)) if old[k] != new[k]]
    assert [old[k].split()[0] for k in changed] == [".temp", ".param"]


def test_search_deck_other_point(header):
    deck = build_search_deck(header, temp_c=-40, vdd=1.98)
    assert search_point(deck) == (-40.0, 1.98)
    assert "parameters_res_high.spice" in deck


def test_header_without_temp_raises(header):
    text = "".join(line for line in header.splitlines(keepends=True) if not line.startswith(".temp"))
    with pytest.raises(MeasureError, match="temp"):
        build_search_deck(text)
    with pytest.raises(MeasureError, match="temp"):
        search_point(text)


def test_header_with_two_temps_raises(header):
    with pytest.raises(MeasureError, match="found 2"):
        build_search_deck(header + ".temp 27\n")
    with pytest.raises(MeasureError, match="found 2"):
        build_search_deck(header.replace(".temp 85", ".TEMP 85\n.temp -40"))


def test_header_vdd_line_missing_or_doubled_raises(header):
    with pytest.raises(MeasureError, match="vdd"):
        build_search_deck(header.replace(".param vdd=1.62", ".param vddx=1.62"))
    with pytest.raises(MeasureError, match="vdd"):
        build_search_deck(header + ".param vdd = 1.98\n")


def test_option_temp_raises(header):
    with pytest.raises(MeasureError, match="option"):
        build_search_deck(header + ".option temp=85\n")


def test_comment_lines_do_not_count(header):
    deck = build_search_deck("* .temp 85 was the old corner\n" + header)
    assert search_point(deck) == (27.0, 1.8)
    assert deck.startswith("* .temp 85 was the old corner\n")


def test_other_parameters_on_the_vdd_line_are_kept(header):
    text = header.replace(".param vdd=1.62", ".PARAM Vdd = {1.62} vss=0")
    deck = build_search_deck(text)
    assert search_point(deck) == (27.0, 1.8)
    assert ".PARAM vdd=1.8 vss=0" in deck.splitlines()
