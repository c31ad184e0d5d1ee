"""Charge coupled onto GLINE, from a netlist's capacitors"""

import pytest

from meanta import coupling, netlist

ARRAY = """* extracted array
.subckt dac_array OUT D0 DB0 GLINE VSS
X0 tail_a D0 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 GLINE tail_a 0.5f
C1 D0 GLINE 0.25f
C2 GLINE DB0 2.5e-16
C3 GLINE VSS 12f
c4 OUT D0 1f
C5 tail_a GLINE
+ 0.5f
.ends
"""


# pytest.approx's default absolute tolerance of 1e-12 would pass any femtofarad, so it is set to zero

def test_subckt_ports_and_capacitors():
    print("ports and capacitor values, continuation lines joined")
    ports, body = netlist.subckt(ARRAY, "dac_array")
    assert ports == ["OUT", "D0", "DB0", "GLINE", "VSS"]
    found = netlist.capacitors(body)
    assert found[0] == ("GLINE", "tail_a", pytest.approx(0.5e-15, rel=1e-9, abs=0))
    assert found[-1] == ("tail_a", "GLINE", pytest.approx(0.5e-15, rel=1e-9, abs=0))
    assert len(found) == 6


def test_known_answer():
    print("tails up 0.9 V through 1 fF, D0 up and DB0 down 1.8 V through 0.25 fF each: 0.9 fC")
    ports, body = netlist.subckt(ARRAY, "dac_array")
    coupled = coupling.couplings(netlist.capacitors(body), "GLINE")
    assert coupled == {"tail_a": pytest.approx(1e-15, rel=1e-9, abs=0), "d0": pytest.approx(0.25e-15, rel=1e-9, abs=0), "db0": pytest.approx(0.25e-15, rel=1e-9, abs=0), "vss": pytest.approx(12e-15, rel=1e-9, abs=0)}
    low = {"tail_a": 0.9, "d0": 0.0, "db0": 1.8, "vss": 0.0}
    high = {"tail_a": 1.8, "d0": 1.8, "db0": 0.0, "vss": 0.0}
    assert coupling.step_charge(coupled, low, high) == pytest.approx(0.9e-15, rel=1e-9, abs=0)
    assert coupling.step_charge(coupled, high, low) == pytest.approx(-0.9e-15, rel=1e-9, abs=0)


def test_unbalanced_switch_lines_in_both_orders():
    print("D0 coupled twice as hard as DB0 leaves 0.45 fC of the swing, with the sign of D0's edge")
    coupled = {"d0": 0.5e-15, "db0": 0.25e-15}
    rising = coupling.step_charge(coupled, {"d0": 0.0, "db0": 1.8}, {"d0": 1.8, "db0": 0.0})
    falling = coupling.step_charge(coupled, {"d0": 1.8, "db0": 0.0}, {"d0": 0.0, "db0": 1.8})
    assert rising == pytest.approx(0.45e-15, rel=1e-9, abs=0) and falling == pytest.approx(-0.45e-15, rel=1e-9, abs=0)


def test_missing_voltage_fails():
    with pytest.raises(ValueError):
        coupling.step_charge({"d0": 1e-15, "db0": 1e-15}, {"d0": 0.0, "db0": 1.8}, {"d0": 1.8})


@pytest.mark.parametrize("line", ["C9 GLINE d0 0.5q", "C9 GLINE d0", "C9 GLINE d0 fast"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(ValueError):
        netlist.capacitors([line])


def test_missing_or_repeated_subckt_fails():
    with pytest.raises(ValueError):
        netlist.subckt(ARRAY, "dac_unit")
    with pytest.raises(ValueError):
        netlist.subckt(ARRAY + ARRAY, "dac_array")


def test_without_subckts_takes_out_only_the_named():
    print("the extracted dac_array leaves, the other cells stay")
    text = ".subckt gate_filter A B\nr1 A B 1k\n.ends\n" + ARRAY
    kept, removed = netlist.without_subckts(text, ["dac_array", "dac_unit"])
    assert removed == 1 and "dac_array" not in kept and ".subckt gate_filter" in kept and "+ 0.5f" not in kept


def test_included_files_are_read(tmp_path):
    print("a cells file that includes the extracted array still defines it once")
    (tmp_path / "array.spice").write_text(ARRAY)
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{tmp_path / "array.spice"}"\n.subckt other a\n.ends\n')
    ports, _ = netlist.subckt(netlist.expanded(cells), "dac_array")
    assert ports[0] == "OUT"
    (tmp_path / "loop.spice").write_text(f".include {tmp_path / 'loop.spice'}\n")
    with pytest.raises(ValueError):
        netlist.expanded(tmp_path / "loop.spice")


def test_wiring_sums_every_capacitor_on_the_net():
    print("OUT has 1 fF to D0 in the array above and nothing else; GLINE has 13.5 fF in all, VSS included")
    ports, body = netlist.subckt(ARRAY, "dac_array")
    found = netlist.capacitors(body)
    assert coupling.wiring(found, "OUT") == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert coupling.wiring(found, "gline") == pytest.approx(13.5e-15, rel=1e-9, abs=0)
    assert coupling.wiring(found, "none") == 0.0
