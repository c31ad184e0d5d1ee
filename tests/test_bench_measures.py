"""Measure blocks of the testbenches, on synthetic currents with known answers"""

import math
import pathlib

import pytest

from meanta import ngspice

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
LSB = 31.25e-9
STEP = 2.5e-6
CODES = [0, 1, 2, 4, 8, 16, 32, 64, 127, 128, 255]

# Two named nodes where the measures look for the gate line and its source
PROBES = """
.subckt probes ground offset=0
rgline gline ground 1k
vgref gref gline dc {offset}
.ends
"""


def simulate(tmp_path, name, body, measure, may_fail=()):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* synthetic {name}\n.options reltol=1e-6\n.param vdd=1.8\n{PROBES}\n{body}\n.include {BENCHES / measure}\n.end\n")
    return ngspice.figures(ngspice.run(deck, tmp_path, may_fail))


def codes_deck(errors, offset=0.0, dc_scale=1.0):
    """Piecewise-constant currents for the code sequence, code * LSB plus an error in LSB where given."""
    currents = [(code * LSB + errors.get(code, 0.0) * LSB) for code in CODES]
    points = [f"0 {currents[0]:.6e}"]
    for index in range(1, len(CODES)):
        start = index * STEP
        points += [f"{start:.6e} {currents[index - 1]:.6e}", f"{start + 1e-9:.6e} {currents[index]:.6e}"]
    return f"""vtia tia 0 0.9
vsense tia sense 0
isignal sense 0 dc {currents[-1] * dc_scale:.6e} pwl({' '.join(points)})
xdut 0 probes offset={offset}"""


def test_codes_known_answer(tmp_path):
    print("codes: half an LSB at code 4")
    found = simulate(tmp_path, "codes", codes_deck({4: 0.5}), "codes_measure.spice")
    assert found["error_lsb"] == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("errors", [{2: 0.3, 64: -0.7}, {2: -0.7, 64: 0.3}])
def test_codes_worst_in_either_order(tmp_path, errors):
    print(f"codes: errors {errors}, worst 0.7 LSB")
    found = simulate(tmp_path, "codes", codes_deck(errors), "codes_measure.spice")
    assert found["error_lsb"] == pytest.approx(0.7, abs=2e-3)


@pytest.mark.parametrize("offset, dc_scale", [(1e-3, 1.0), (0.0, 1.1)])
def test_codes_refuses_a_bad_start(tmp_path, offset, dc_scale):
    print(f"codes: gline offset {offset} V, DC full scale x{dc_scale}: no figure")
    found = simulate(tmp_path, "codes", codes_deck({4: 0.5}, offset, dc_scale), "codes_measure.spice")
    assert "error_lsb" not in found


def step_deck(rise=200e-9, overshoot=0.0, decay=200e-9, offset=0.0, dc_lsb=0.0):
    """A full-scale step at 2.5 us with time constant rise, an optional overshoot that decays from 2.6 us,
    and 13 uA then 5 uA drawn from VDD."""
    full_scale = 255 * LSB
    return f"""vtia tia 0 0.9
vsense tia sense 0
irise sense 0 dc {full_scale + dc_lsb * LSB:.6e} exp(0 {full_scale:.6e} 2.5u {rise:.3e} 10 1)
iover sense 0 dc 0 exp(0 {overshoot * full_scale:.6e} 2.5u 1n 2.6u {decay:.3e})
vdd vdd 0 1.8
iload vdd 0 pwl(0 13u 2.5u 13u 2.501u 5u)
xdut 0 probes offset={offset}"""


def test_step_known_answer(tmp_path):
    print("step: 200 ns from below settles in 200 ns * ln(510)")
    found = simulate(tmp_path, "step", step_deck(), "step_measure.spice", ["high_exit", "low_exit"])
    assert found["time_us"] == pytest.approx(0.2 * math.log(510), rel=0.01)
    assert found["idd_code0_ua"] == pytest.approx(13.0, rel=1e-3)
    assert found["idd_code255_ua"] == pytest.approx(5.0, rel=1e-3)


def test_step_takes_the_later_exit_from_above(tmp_path):
    print("step: a 20% overshoot decaying from 2.6 us leaves the upper band last")
    found = simulate(tmp_path, "step", step_deck(rise=1e-9, overshoot=0.2), "step_measure.spice", ["high_exit", "low_exit"])
    assert found["time_us"] == pytest.approx(0.1 + 0.2 * math.log(0.2 * 510), rel=0.01)


@pytest.mark.parametrize("offset, dc_lsb, supply", [(1e-3, 0.0, False), (0.0, 1.0, True)])
def test_step_refuses_a_bad_start_or_end(tmp_path, offset, dc_lsb, supply):
    print(f"step: gline offset {offset} V, record ending {dc_lsb} LSB off its DC value: no settling figure")
    deck = step_deck(offset=offset, dc_lsb=dc_lsb)
    try:
        found = simulate(tmp_path, "step", deck, "step_measure.spice", ["high_exit", "low_exit"])
    except RuntimeError:
        found = {}
    assert "time_us" not in found
    assert ("idd_code0_ua" in found) == supply


def carry_deck(error_lsb):
    """Binary-weighted current from the code pins, with an error in LSB on the MSB group."""
    bits = " + ".join(f"{2 ** bit}*(v(sc{bit}) > 0.9)" for bit in range(8))
    return f""".include {BENCHES / 'code255.spice'}
vdd vdd 0 1.8
vtia tia 0 0.9
vsense tia sense 0
bsignal sense 0 i={LSB:.6e}*({bits}) + {error_lsb * LSB:.6e}*(v(sc7) > 0.9)"""


@pytest.mark.parametrize("error_lsb", [0.4, -0.4, 1.5])
def test_carry_known_answer(tmp_path, error_lsb):
    print(f"carry: {error_lsb} LSB on the MSB group")
    found = simulate(tmp_path, "carry", carry_deck(error_lsb), "carry_measure.spice")
    lsb = (255 + error_lsb) / 255
    assert found["dnl_lsb"] == pytest.approx(abs((1 + error_lsb) / lsb - 1), rel=1e-4)


def trim_deck(bumps):
    """A linear trim law with extra steps in % of a unit where given."""
    law = " + ".join(f"{bump / 100:.6f}*(v(trimcode) > {code - 0.5})" for code, bump in bumps.items())
    return f""".param trim=0
vtrimcode trimcode 0 {{trim}}
vmeasure load 0 0
bsignal 0 load i=1e-6*(54 + v(trimcode) + {law or 0})/66"""


def trim_expected(bumps):
    currents = [54 + code + sum(bump / 100 for at, bump in bumps.items() if code >= at) for code in range(32)]
    middle = (currents[15] + currents[16]) / 2
    steps = [abs(after - before) / middle * 100 for before, after in zip(currents, currents[1:])]
    return 100 * (1 - currents[0] / middle), 100 * (currents[31] / middle - 1), max(steps)


@pytest.mark.parametrize("bumps", [{8: 3.0, 24: 5.0}, {8: 5.0, 24: 3.0}, {}])
def test_trim_sweep_known_answer(tmp_path, bumps):
    print(f"trim: extra steps {bumps}")
    found = simulate(tmp_path, "trim", trim_deck(bumps), "trim_sweep.spice")
    span_down, span_up, step_max = trim_expected(bumps)
    assert found["span_down_pct"] == pytest.approx(span_down, rel=1e-5)
    assert found["span_up_pct"] == pytest.approx(span_up, rel=1e-5)
    assert found["step_max_pct"] == pytest.approx(step_max, rel=1e-5)
    assert step_max > 100 / 69.5 or not bumps


def test_measures_fail_without_their_source(tmp_path):
    print("trim: no vmeasure in the deck, so ngspice fails")
    with pytest.raises(RuntimeError):
        simulate(tmp_path, "trim", ".param trim=0\nvtrimcode trimcode 0 {trim}\nrload trimcode 0 1k", "trim_sweep.spice")
