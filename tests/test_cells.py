"""Cells files of the command benches"""

import pytest

from meanta import cells

SCHEMATIC = {
    "dac_array": ".subckt dac_unit OUT VSS\n.ends\n.subckt dac_array OUT VSS\nxu OUT VSS dac_unit\n.ends\n",
    "mirror_trim": ".subckt trim_unit d g s b\n.ends\n.subckt mirror_trim IREF VSS\n.ends\n",
    "gate_filter": ".subckt gate_filter GREF GLINE VSS FAST VDD\n.ends\n",
    "bias_cascode": ".subckt bias_cascode VCAS VSS\n.ends\n",
    "switch_driver": ".subckt switch_driver IN D DB VDD VSS\n.ends\n",
}


def extracted(name):
    return f"* {name}, extracted by Magic\n.subckt {name} A B\nX0 A B net_1_2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 A B 1f\n.ends {name}\n"


@pytest.fixture
def schematics(tmp_path, monkeypatch):
    folder = tmp_path / "cells"
    folder.mkdir()
    for leaf, text in SCHEMATIC.items():
        (folder / f"{leaf}.spice").write_text(text)
    monkeypatch.setattr(cells, "SCHEMATICS", folder)
    return folder


def test_every_drawn_leaf_goes_back_to_its_schematic(tmp_path, schematics):
    print("the array and the filter drawn, the rest on their schematics")
    configured = tmp_path / "configured.spice"
    configured.write_text("* The cells of bench noise\n" + extracted("dac_array") + extracted("gate_filter")
                          + "* mirror_trim\n" + SCHEMATIC["mirror_trim"] + "* bias_cascode\n" + SCHEMATIC["bias_cascode"]
                          + "* switch_driver\n" + SCHEMATIC["switch_driver"])
    path = cells.schematic_cells(configured, tmp_path)
    text = path.read_text()
    assert "X0 A B net_1_2" not in text and "extracted" not in text
    assert text.count(".subckt mirror_trim") == 1
    assert f".include {schematics / 'dac_array.spice'}" in text and f".include {schematics / 'gate_filter.spice'}" in text
    assert f".include {schematics / 'switch_driver.spice'}" not in text


def test_a_leaf_configuration_gets_the_rest_on_schematics(tmp_path, schematics):
    print("a configuration that lists the drawn filter alone")
    configured = tmp_path / "configured.spice"
    configured.write_text(extracted("gate_filter"))
    path, array_schematic = cells.configured_cells(configured, tmp_path)
    text = path.read_text()
    assert array_schematic and f".include {configured}" in text
    assert all(f".include {schematics / f'{leaf}.spice'}" in text for leaf in SCHEMATIC if leaf != "gate_filter")
    assert f".include {schematics / 'gate_filter.spice'}" not in text

    # The macro's configuration holds every leaf, so its own file serves
    whole = tmp_path / "whole.spice"
    whole.write_text(extracted("dac_array") + "".join(text for leaf, text in SCHEMATIC.items() if leaf != "dac_array"))
    assert cells.configured_cells(whole, tmp_path) == (whole, False)


def test_schematic_cells_that_still_hold_an_extracted_leaf_fail(tmp_path, schematics):
    print("an extracted leaf left behind, and a leaf with no schematic to swap in")
    with pytest.raises(RuntimeError, match="still hold extracted"):
        cells.check_schematic(extracted("gate_filter") + "".join(SCHEMATIC.values()))
    configured = tmp_path / "configured.spice"
    configured.write_text(extracted("decoder") + "".join(SCHEMATIC.values()))
    with pytest.raises(RuntimeError, match="no schematic"):
        cells.schematic_cells(configured, tmp_path)


def test_missing_schematic_fails(tmp_path, schematics):
    (schematics / "bias_cascode.spice").unlink()
    configured = tmp_path / "configured.spice"
    configured.write_text(extracted("dac_array"))
    with pytest.raises(RuntimeError, match="make first"):
        cells.schematic_cells(configured, tmp_path)
