"""Noise arithmetic of the noise bench"""

import math

import numpy as np
import pytest

from meanta import ngspice, noise


# Every comparison of a small quantity sets abs=0, because pytest.approx's default absolute tolerance
# of 1e-12 would accept any noise density or capacitance.


def test_resistor_noise_known_answer():
    print("4kT/R of 1 MOhm at 27 C")
    assert noise.resistor_current_psd(1e6, 27.0) == pytest.approx(1.6576e-26, rel=1e-3, abs=0)
    assert noise.resistor_current_psd(4e6, 27.0) == pytest.approx(1.6576e-26 / 4, rel=1e-3, abs=0)


@pytest.mark.parametrize("resistance", [0.0, -1e6, float("nan")])
def test_resistor_noise_refuses_bad_resistance(resistance):
    with pytest.raises(ValueError):
        noise.resistor_current_psd(resistance, 27.0)


def test_tempco_lowers_resistance_when_hot():
    print("res_xhigh_po body at 85 C, 2 kOhm/sq")
    assert noise.tempco_factor(25.0, 2000.0) == 1.0
    assert noise.tempco_factor(85.0, 2000.0) == pytest.approx(1 - 2.47e-3 * 60 + 2.7e-6 * 3600, rel=1e-9)
    assert noise.tempco_factor(85.0, 2000.0) < 1 < noise.tempco_factor(-20.0, 2000.0)


def test_interpolation_on_log_axes():
    frequencies = np.array([1.0, 10.0, 100.0, 1e4])
    assert noise.at_frequency(frequencies, 1 / frequencies, 1e3) == pytest.approx(1e-3, rel=1e-9)
    assert noise.at_frequency(frequencies, frequencies ** 2, 10.0) == pytest.approx(100.0)


def test_interpolation_refuses_outside_or_negative():
    frequencies = np.array([10.0, 100.0])
    with pytest.raises(RuntimeError):
        noise.at_frequency(frequencies, np.array([1.0, 2.0]), 1.0)
    with pytest.raises(RuntimeError):
        noise.at_frequency(frequencies, np.array([1.0, -2.0]), 20.0)


def test_sweep_reading(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0 2.0\n 10.0 3.0\n")
    frequencies, values = noise.read_sweep(good)
    assert list(frequencies) == [1.0, 10.0] and list(values) == [2.0, 3.0]


@pytest.mark.parametrize("text", ["", "1.0 2.0\n", "1.0 abc\n10.0 3.0\n", "10.0 2.0\n1.0 3.0\n", "1.0 nan\n10.0 3.0\n"])
def test_sweep_reading_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        noise.read_sweep(path)


def test_sweep_reading_refuses_missing(tmp_path):
    with pytest.raises(RuntimeError):
        noise.read_sweep(tmp_path / "absent.txt")
    assert math.isfinite(noise.TNOM)


RAW = """Title: * probe
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 8
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise.m.xdut.xarr.x0.msky130_fd_pr__nfet_01v8\tvoltage-density
\t3\tonoise.m.xdut.xarr.x0.msky130_fd_pr__nfet_01v8.1overf\tvoltage-density
\t4\tonoise.m.xdut.xarr.x0.msky130_fd_pr__nfet_01v8.id\tvoltage-density
\t5\tonoise_rcode0\tvoltage-density
\t6\tonoise_rcode0_thermal\tvoltage-density
\t7\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+01
\t1.0e-9
\t5.0e-12
\t4.0e-12
\t3.0e-12
\t1.0e-12
\t1.0e-12
\t5.0990195e-12
 1\t1.000000e+03
\t1.0e-9
\t1.3e-12
\t0.5e-12
\t1.2e-12
\t2.0e-12
\t2.0e-12
\t2.4e-12
"""


def test_raw_reading(tmp_path):
    print("two points of eight vectors")
    path = tmp_path / "split.raw"
    path.write_text(RAW)
    names, table = noise.read_raw(path)
    assert names[0] == "frequency" and names[-1] == "onoise_spectrum" and len(names) == 8
    assert table.shape == (2, 8)
    assert list(table[:, 0]) == [10.0, 1e3]
    assert table[1, 3] == 0.5e-12


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace("\t4.0e-12\n", "\tfour\n"),
    lambda text: text.replace("\t2.0e-12\n\t2.0e-12\n", "\t2.0e-12\n", 1),
    lambda text: text.replace("Values:", "Data:"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.replace(" 1\t1.000000e+03", " 0\t1.000000e+03"),
])
def test_raw_reading_refuses_garbled(tmp_path, garble):
    path = tmp_path / "bad.raw"
    path.write_text(garble(RAW))
    with pytest.raises(RuntimeError):
        noise.read_raw(path)


def test_raw_reading_refuses_missing(tmp_path):
    with pytest.raises(RuntimeError):
        noise.read_raw(tmp_path / "absent.raw")


def test_device_paths():
    assert noise.device_path("onoise.m.xdut.xtrim.xmi.xm[20].msky130_fd_pr__nfet_01v8") == "xdut.xtrim.xmi.xm[20].msky130_fd_pr__nfet_01v8"
    assert noise.device_path("onoise_r.xdut.xfilt.xr1.rend1") == "xdut.xfilt.xr1.rend1"
    assert noise.device_path("onoise_rcode0") == "rcode0"
    with pytest.raises(RuntimeError):
        noise.device_path("inoise_spectrum")


def test_device_totals_leave_out_generators(tmp_path):
    print("a transistor and a resistor with their generators")
    path = tmp_path / "split.raw"
    path.write_text(RAW)
    devices = noise.device_noise(*noise.read_raw(path))
    assert sorted(devices) == ["rcode0", "xdut.xarr.x0.msky130_fd_pr__nfet_01v8"]
    assert list(devices["xdut.xarr.x0.msky130_fd_pr__nfet_01v8"]) == [5e-12, 1.3e-12]
    total = np.sqrt(sum(values ** 2 for values in devices.values()))
    assert total[0] == pytest.approx(5.0990195e-12, rel=1e-6, abs=0)

    flicker = noise.device_noise(*noise.read_raw(path), generator="1overf")
    assert list(flicker["xdut.xarr.x0.msky130_fd_pr__nfet_01v8"]) == [4e-12, 0.5e-12]
    assert list(flicker["rcode0"]) == [0.0, 0.0]


@pytest.mark.parametrize("value", ["-3.0e-12", "nan"])
def test_device_totals_refuse_negative_or_nan_generators(tmp_path, value):
    path = tmp_path / "bad.raw"
    path.write_text(RAW.replace("\t3.0e-12\n", f"\t{value}\n"))
    with pytest.raises(RuntimeError):
        noise.device_noise(*noise.read_raw(path))


CHAIN = """.subckt line_res_xhigh_po a b sub r=1 c=1
rbody a b {r}
ca a sub {c}
cb b sub {c}
.ends
.subckt gate_filter GREF GLINE VSS FAST VDD
XR1 GREF r1 VSS line_res_xhigh_po r=10meg c=5p
XR2 r1 r2 VSS line_res_xhigh_po r=10meg c=5p
XR3 r2 GLINE VSS line_res_xhigh_po r=10meg c=5p
.ends
"""


def chain_terms(ohms, node_capacitance, line_capacitance, reference_ohms, gm, frequency, temp_c):
    """Each resistor's output noise power in the chain by nodal analysis, with R corrected and node_capacitance
    at each end of every resistor."""
    omega = 2 * math.pi * frequency
    nodes = len(ohms) + 1
    admittance = np.zeros((nodes, nodes), dtype=complex)
    admittance[0, 0] += 1 / reference_ohms
    for node in range(nodes):
        ends = (node > 0) + (node < nodes - 1)
        admittance[node, node] += 1j * omega * node_capacitance * ends
    admittance[-1, -1] += 1j * omega * line_capacitance
    for index, value in enumerate(ohms):
        for a, b in ((index, index), (index + 1, index + 1)):
            admittance[a, b] += 1 / value
        admittance[index, index + 1] -= 1 / value
        admittance[index + 1, index] -= 1 / value
    terms = []
    for index, value in enumerate(ohms):
        injected = np.zeros(nodes, dtype=complex)
        injected[index], injected[index + 1] = -1, 1
        transfer = gm * np.linalg.solve(admittance, injected)[-1]
        terms.append(noise.resistor_current_psd(value, temp_c) * abs(transfer) ** 2)
    return terms


def probe_chain(tmp_path, name, cells_text, ports, resistors):
    """.noise of a three-resistor filter between a 100 kOhm source and 20 pF, read as the current that
    a 100 uS transconductance draws from GLINE, with the testbench's probes and corrections."""
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"""* filter chain with a known answer
{cells_text}
.subckt chip VSS
vref top VSS 0
rreference top gref 100k
xfilt gref gline VSS VSS VSS gate_filter
cline gline VSS 20p
.ends
xdut 0 chip
gsense sense 0 xdut.gline 0 1e-4
rsense sense 0 1 noisy=0
vinput input 0 dc 0 ac 1
rinput input 0 1k
{noise.resistor_lines(ports, resistors)}.control
noise v(sense) vinput dec 10 1 100k 1
setplot noise1
wrdata {tmp_path}/onoise_{name}.txt onoise_spectrum {" ".join(f"onoise_rprobe{index}" for index in range(3))}
.endc
.end
""")
    ngspice.run(deck, tmp_path)
    return noise.probed_noise(tmp_path / f"onoise_{name}.txt", 3)


def test_resistor_probes_give_each_resistor_its_own_transfer(tmp_path):
    print("three 10 MOhm segments corrected to 9 MOhm, 5 pF at each end, 20 pF on the line: the last one dominates at 1 kHz")
    ports, found = noise.filter_resistors(CHAIN)
    resistors = [{"name": name, "nets": (first, second), "model_ohms": 10e6, "ohms": 9e6, "substrate": "vss", "sidewall_farads": 0.0}
                 for name, first, second in found]
    frequencies, total, probes = probe_chain(tmp_path, "chain", CHAIN, ports, resistors)

    expected = chain_terms([9e6] * 3, 5e-12, 20e-12, 100e3, 1e-4, 1e3, 27.0)
    found_terms = [noise.resistor_term(noise.at_frequency(frequencies, probe, 1e3), 9e6) for probe in probes]
    assert expected[-1] > 1.3 * expected[0]
    assert found_terms == pytest.approx(expected, rel=0.01, abs=0)


# A bar as the combined models give it: the body and its area capacitance only, half at each end
KIT_BAR = """.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1
rbody r0 r1 {3000*l}
c0 r0 sub {l*0.294*1.06e-16/2}
c1 r1 sub {l*0.294*1.06e-16/2}
.ends
.subckt gate_filter GREF GLINE VSS FAST VDD
X0 GREF r1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=20000
X1 r1 r2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=20000
X2 r2 GLINE VSS sky130_fd_pr__res_xhigh_po_0p35 l=20000
.ends
"""


def test_bars_get_their_perimeter_capacitance(tmp_path):
    print("three 60 MOhm bars of 20 mm by 0.35 um at 1 kHz: 0.31 pF of area and 1.01 pF of perimeter at each end")
    cells_file = tmp_path / "cells.spice"
    cells_file.write_text(KIT_BAR)
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    ports, resistors = noise.filter_resistances(tmp_path, header, cells_file, 27.0, "typ", "typ")
    assert [entry["substrate"] for entry in resistors] == ["vss"] * 3
    assert resistors[0]["sidewall_farads"] == pytest.approx(2 * (20000 + 4.16 + 0.35) * 1e-6 * 5.04e-11, abs=0)

    frequencies, total, probes = probe_chain(tmp_path, "bars", KIT_BAR, ports, resistors)
    ohms = [entry["ohms"] for entry in resistors]
    found_terms = [noise.resistor_term(noise.at_frequency(frequencies, probe, 1e3), value) for probe, value in zip(probes, ohms)]

    area = 20000 * 0.294 * 1.06e-16 / 2
    expected = chain_terms(ohms, area + resistors[0]["sidewall_farads"] / 2, 20e-12, 100e3, 1e-4, 1e3, 27.0)
    area_only = chain_terms(ohms, area, 20e-12, 100e3, 1e-4, 1e3, 27.0)
    print(f"filter term {math.sqrt(sum(found_terms)):.4g}, expected {math.sqrt(sum(expected)):.4g}, "
          f"area capacitance alone {math.sqrt(sum(area_only)):.4g} A/rtHz")
    assert sum(expected) > 1.1 * sum(area_only)
    assert found_terms == pytest.approx(expected, rel=0.01, abs=0)


def test_bar_sizes_and_capacitor_corner(tmp_path):
    print("an extracted bar of 407 um and a schematic bar of 2035 um, both 0.35 um wide")
    text = """.subckt gate_filter GREF GLINE VSS FAST VDD
X0 GREF net_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=407
XR1 net_1 GLINE VSS sky130_fd_pr__res_xhigh_po W=0.35 L=2035 mult=1 m=1
.ends
"""
    assert noise.resistor_sizes(text) == {"x0": (407.0, 0.35, "vss"), "xr1": (2035.0, 0.35, "vss")}
    assert noise.sidewall_farads(407, 0.35, "typ") == pytest.approx(41.48e-15, rel=1e-3, abs=0)
    assert noise.sidewall_farads(407, 0.35, "high") > noise.sidewall_farads(407, 0.35, "low")
    with pytest.raises(RuntimeError):
        noise.resistor_sizes(text.replace("m=1", "m=2"))
    with pytest.raises(RuntimeError):
        noise.resistor_sizes(text.replace(" l=407", ""))

    header = tmp_path / "header.spice"
    header.write_text(".include /kit/combined/rescap/res_high__cap_high.spice\n"
                      ".include /kit/combined/rescap/res_high__cap_high__lin.spice\n")
    assert noise.cap_corner(header) == "high"
    header.write_text(".include /kit/combined/rescap/res_typical__cap_typical.spice\n")
    assert noise.cap_corner(header) == "typ"
    header.write_text("* no rescap\n")
    with pytest.raises(RuntimeError):
        noise.cap_corner(header)


def test_filter_resistors_from_schematic_and_extracted_lines():
    print("schematic and extracted resistor lines, ports named as the subcircuit gives them")
    extracted = """.subckt gate_filter GREF GLINE VSS FAST VDD
X1 GLINE net_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2035
X0 GREF net_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2035
X2 GLINE sw GREF GREF sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 GLINE VSS 1p
.ends
"""
    ports, resistors = noise.filter_resistors(extracted)
    assert ports == ["gref", "gline", "vss", "fast", "vdd"]
    assert resistors == [("x0", "gref", "net_1"), ("x1", "net_1", "gline")]
    outside = {"gref": "xdut.gref", "gline": "xdut.gline"}
    assert noise.net_path("net_1", ports, "xdut.xfilt", outside) == "xdut.xfilt.net_1"
    assert noise.net_path("gline", ports, "xdut.xfilt", outside) == "xdut.gline"
    with pytest.raises(RuntimeError):
        noise.net_path("vdd", ports, "xdut.xfilt", outside)


@pytest.mark.parametrize("lines", [
    "X0 GREF a VSS res_xhigh_po\nX1 a GLINE VSS res_xhigh_po\nX2 a b VSS res_xhigh_po\n",
    "X0 GREF a VSS res_xhigh_po\nX1 b GLINE VSS res_xhigh_po\n",
    "X0 GREF a VSS res_xhigh_po\n",
])
def test_filter_resistors_that_form_no_chain_fail(lines):
    print("a branch, a break and an open end")
    with pytest.raises(RuntimeError):
        noise.filter_resistors(f".subckt gate_filter GREF GLINE VSS\n{lines}.ends\n")


def test_filter_without_resistors_fails():
    with pytest.raises(RuntimeError):
        noise.filter_resistors(".subckt gate_filter GREF GLINE VSS\nC0 GREF GLINE 1p\n.ends\n")
    with pytest.raises(ValueError):
        noise.filter_resistors(".subckt other A\n.ends\n")


def test_resistor_term_known_answer_and_bad_resistance():
    print("a probe of 1 TOhm reading 1e-16 A/rtHz across a 1 MOhm resistor: 1e-26 A^2/Hz")
    assert noise.resistor_term(1e-16, 1e6) == pytest.approx(1e-16 ** 2 * 1e12 / 1e6, abs=0)
    assert noise.resistor_term(1e-16, 1e6) == pytest.approx(4 * noise.resistor_term(1e-16, 4e6), abs=0)
    with pytest.raises(ValueError):
        noise.resistor_term(1e-16, 0.0)


@pytest.mark.parametrize("text", ["1 2 1 3\n10 2 10 3\n", "1 2 1 3 1 4\n10 2 10 3 20 4\n", "1 2 1 -3 1 4\n10 2 10 3 10 4\n", ""])
def test_probed_noise_refuses_garbled(tmp_path, text):
    path = tmp_path / "onoise.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        noise.probed_noise(path, 2)
