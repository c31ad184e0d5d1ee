"""Deck text of the full-scale bench"""

import importlib.util
import pathlib
import re

import pytest

path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "fullscale.py"
spec = importlib.util.spec_from_file_location("fullscale", path)
fullscale = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fullscale)


def test_trim_header_moves_to_trim_conditions():
    print("ss header at -20 C, 1.62 V moved to 27 C, 1.8 V")
    text = ".lib something ss\n.temp -20\n.param vdd=1.62\n.param other=3\n"
    moved = fullscale.trim_header(text)
    assert ".temp 27\n" in moved and ".param vdd=1.8\n" in moved
    assert "-20" not in moved and "1.62" not in moved and ".param other=3" in moved


@pytest.mark.parametrize("text", [".param vdd=1.62\n", ".temp 85\n", ".temp 85\n.temp 27\n.param vdd=1.8\n"])
def test_trim_header_refuses_other_headers(text):
    with pytest.raises(RuntimeError):
        fullscale.trim_header(text)


def test_sweep_prints_every_trim_code_once():
    print("one operating point and one full_scale line for each of the 32 trim codes, in order")
    lines = fullscale.sweep_control().splitlines()
    assert len(lines) == 4 * 32
    applied = [re.fullmatch(r"alter vtrimcode dc=(\d+)", line)[1] for line in lines[0::4]]
    printed = [re.fullmatch(r'echo "full_scale_(\d+) = \$&current"', line)[1] for line in lines[3::4]]
    assert lines[1::4] == ["op"] * 32
    assert applied == printed == [str(code) for code in range(32)]


def test_row_parameters_override_the_bench_defaults(tmp_path):
    print("a header's .param iref=0.8u wins over the bench's 1 uA default, so 0.8 and 1.2 uA rows run at their own reference")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "macro.spice").write_text("* stub\n.param iref=1u\niref vdd iref {iref}\nvdd vdd 0 1.8\nrload iref 0 100k\n")
    (benches / "code255.spice").write_text("* stub\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    readings = {}
    for reference in ("0.8u", "1.2u"):
        header = tmp_path / f"header_{reference}.spice"
        header.write_text(f"* header\n.param iref={reference}\n")
        deck = tmp_path / f"deck_{reference}.sp"
        deck.write_text(fullscale.deck_text(header, netlist, tmp_path, "op"))
        readings[reference] = fullscale.ngspice.figure(fullscale.ngspice.run(deck, tmp_path), "iref_ua")
    assert readings == {"0.8u": pytest.approx(0.8), "1.2u": pytest.approx(1.2)}
