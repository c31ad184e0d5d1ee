"""Noise arithmetic of the noise bench"""

import math

import numpy as np
import pytest

from meanta import ngspice, noise


def test_resistor_noise_known_answer():
    print("4kT/R of 1 MOhm at 27 C")
    assert noise.resistor_current_psd(1e6, 27.0) == pytest.approx(1.6576e-26, rel=1e-3)
    assert noise.resistor_current_psd(4e6, 27.0) == pytest.approx(1.6576e-26 / 4, rel=1e-3)


@pytest.mark.parametrize("resistance", [0.0, -1e6, float("nan")])
def test_resistor_noise_refuses_bad_resistance(resistance):
    with pytest.raises(ValueError):
        noise.resistor_current_psd(resistance, 27.0)


def test_tempco_lowers_resistance_when_hot():
    print("res_xhigh_po body at 85 C, 2 kOhm/sq")
    assert noise.tempco_factor(25.0, 2000.0) == 1.0
    assert noise.tempco_factor(85.0, 2000.0) == pytest.approx(1 - 2.47e-3 * 60 + 2.7e-6 * 3600, rel=1e-9)
    assert noise.tempco_factor(85.0, 2000.0) < 1 < noise.tempco_factor(-20.0, 2000.0)


def test_resistor_term_adds_in_power():
    print("3 and 4 pA/rtHz add to 5")
    temp_c, gain = 27.0, 0.5
    resistance = noise.resistor_current_psd(1.0, temp_c) * gain ** 2 / 16e-24
    assert noise.with_resistor(3e-12, gain, resistance, temp_c) == pytest.approx(5e-12, rel=1e-9)
    assert noise.with_resistor(3e-12, 0.0, resistance, temp_c) == pytest.approx(3e-12)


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
    assert total[0] == pytest.approx(5.0990195e-12, rel=1e-6)

    flicker = noise.device_noise(*noise.read_raw(path), generator="1overf")
    assert list(flicker["xdut.xarr.x0.msky130_fd_pr__nfet_01v8"]) == [4e-12, 0.5e-12]
    assert list(flicker["rcode0"]) == [0.0, 0.0]


@pytest.mark.parametrize("value", ["-3.0e-12", "nan"])
def test_device_totals_refuse_negative_or_nan_generators(tmp_path, value):
    path = tmp_path / "bad.raw"
    path.write_text(RAW.replace("\t3.0e-12\n", f"\t{value}\n"))
    with pytest.raises(RuntimeError):
        noise.device_noise(*noise.read_raw(path))


def test_resistor_transfer_follows_the_corrected_resistance(tmp_path):
    print("an R C gate line at ff_hot: the transfer at 10 Hz must belong to R with its temperature coefficient")
    model_resistance, capacitance = 153e6, 98e-12
    resistance = model_resistance * noise.tempco_factor(85.0, noise.SHEET_OHMS["low"])
    deck = tmp_path / "gate_line.sp"
    deck.write_text(f"""* gate line alone
.subckt line vss
vref gref vss 0
rfilter gref gline {model_resistance}
cline gline vss {capacitance}
.ends
xdut 0 line
iinject xdut.gref xdut.gline dc 0 ac 1
{noise.filter_correction(model_resistance, resistance)}.control
ac dec 1 10 1k
let impedance = mag(v(xdut.gline))
let low = impedance[0]
let high = impedance[2]
print low high
.endc
.end
""")
    log = ngspice.run(deck, tmp_path)

    # Compare with the corrected pole, 8% away from the models' pole at 10 Hz
    for name, frequency in (("low", 10.0), ("high", 1e3)):
        expected = resistance / abs(1 + 2j * math.pi * frequency * resistance * capacitance)
        assert ngspice.figure(log, name) == pytest.approx(expected, rel=1e-3)
