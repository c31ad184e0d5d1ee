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


def test_corner_conditions_read_from_the_header():
    print("ss_cold's header gives -20 C and 1.62 V; unequal values, so a swap would show")
    assert fullscale.corner_conditions(".lib x ss\n.temp -20\n.param vdd=1.62\n") == (-20.0, 1.62)


def test_corner_sets_up_the_circuit_at_its_supply_and_temperature():
    print("the corner's commands move the supply parameter, set the circuit up again, then set the temperature and the held code")
    lines = fullscale.corner_lines(85.0, 1.98, 13)
    assert lines == ["alterparam vdd=1.98", "reset", "option temp=85", "alter vtrimcode dc=13"]


def test_corner_supply_moves_every_pin_in_a_session(tmp_path):
    print("after the corner's commands, a source written with {vdd} sits at the corner's supply, and the code is held")
    deck = tmp_path / "pins.sp"
    deck.write_text("* pins\n.param vdd=1.8 trim=12\nvtrimcode code 0 {trim}\nvpin pin 0 {vdd}\nrpin pin 0 1k\nrcode code 0 1k\n.end\n")
    with fullscale.ngspice.Session(deck, tmp_path) as session:
        session.send(["alter vtrimcode dc=3"])
        text = session.send(fullscale.corner_lines(-20.0, 1.62, 29) + ["op", "let pin = v(pin)", 'echo "pin = $&pin"', "let code = v(code)", 'echo "code = $&code"'])
    assert fullscale.ngspice.figure(text, "pin") == pytest.approx(1.62)
    assert fullscale.ngspice.figure(text, "code") == pytest.approx(29)


def test_reading_destroys_old_plots_before_its_operating_point():
    print("a failed operating point must leave no earlier current to read")
    lines = fullscale.reading_lines("reading")
    assert lines.index("destroy all") < lines.index("op") < len(lines) - 1
    assert lines[-1] == 'echo "reading = $&current"'


def test_flat_deck_brings_no_top_level():
    print("the flat macro's deck leaves out the hierarchical top level, so its extracted one is not defined twice")
    flat = fullscale.deck_text("header.spice", "cells.spice", "/root", flat=True)
    hierarchical = fullscale.deck_text("header.spice", "cells.spice", "/root")
    assert "/benches/macro_flat.spice" in flat and "/benches/macro.spice" not in flat
    assert "/benches/macro.spice" in hierarchical and "macro_flat.spice" not in hierarchical
    assert flat.index("cells.spice") < flat.index("header.spice")


def test_row_parameters_override_the_bench_defaults(tmp_path):
    print("a header's .param iref=0.8u wins over the bench's 1 uA default, so 0.8 and 1.2 uA rows run at their own reference")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "macro.spice").write_text("* stub\n.param iref=1u\niref vdd iref {iref}\nvdd vdd 0 1.8\nrload iref 0 100k\nrout out 0 1k\n")
    (benches / "code255.spice").write_text("* stub\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    readings = {}
    for reference in ("0.8u", "1.2u"):
        header = tmp_path / f"header_{reference}.spice"
        header.write_text(f"* header\n.param iref={reference}\n")
        deck = tmp_path / f"deck_{reference}.sp"
        deck.write_text(fullscale.deck_text(header, netlist, tmp_path))
        with fullscale.ngspice.Session(deck, tmp_path) as session:
            text = session.send(["op", "let reference = @iref[dc] * 1e6", 'echo "iref_ua = $&reference"'])
        readings[reference] = fullscale.ngspice.figure(text, "iref_ua")
    assert readings == {"0.8u": pytest.approx(0.8), "1.2u": pytest.approx(1.2)}
