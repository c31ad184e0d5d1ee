"""Codes at DC, on synthetic currents with known answers"""

import pathlib

import pytest

from meanta import ngspice

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
LSB = 31.25e-9


def simulate(tmp_path, order=range(8), error_lsb=None):
    """A binary-weighted current from the code pins in the given order of weights, plus an error in LSB at one code."""
    weights = dict(zip(order, [1, 2, 4, 8, 16, 32, 64, 128]))
    bits = " + ".join(f"{weight}*(v(sc{bit}) > 0.9)" for bit, weight in weights.items())
    extra = ""
    if error_lsb:
        code, lsb = error_lsb
        pins = " * ".join(f"(v(sc{bit}) {'>' if code >> bit & 1 else '<'} 0.9)" for bit in range(8))
        extra = f" + {lsb * LSB:.6e}*{pins}"
    deck = tmp_path / "codes_dc.sp"
    deck.write_text(f"""* synthetic codes at DC
.options reltol=1e-6
.param vdd=1.8
.include {BENCHES / 'code255.spice'}
vhold hold 0 0.9
vmeasure hold out 0
bsignal out 0 i={LSB:.6e}*({bits}){extra}
.include {BENCHES / 'codes_dc_measure.spice'}
.end
""")
    return ngspice.figures(ngspice.run(deck, tmp_path))


def test_ideal_codes(tmp_path):
    print("codes_dc: ideal binary weights, no error")
    found = simulate(tmp_path)
    assert found["error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_bits(tmp_path):
    print("codes_dc: pins 2 and 3 swapped, 4 LSB at codes 4 and 8")
    found = simulate(tmp_path, order=[0, 1, 3, 2, 4, 5, 6, 7])
    assert found["error_lsb"] == pytest.approx(4.0, rel=1e-5)


@pytest.mark.parametrize("code, lsb", [(0, 0.6), (16, -0.7), (128, 0.9)])
def test_error_at_one_code(tmp_path, code, lsb):
    print(f"codes_dc: {lsb} LSB at code {code}")
    found = simulate(tmp_path, error_lsb=(code, lsb))
    assert found["error_lsb"] == pytest.approx(abs(lsb), rel=1e-5)


def test_error_at_full_scale(tmp_path):
    print("codes_dc: 2.55 LSB more at code 255, so code 128 reads low against the larger LSB")
    found = simulate(tmp_path, error_lsb=(255, 2.55))
    lsb = (255 + 2.55) / 255
    assert found["error_lsb"] == pytest.approx(128 * (lsb - 1) / lsb, rel=1e-5)


def test_fails_without_its_source(tmp_path):
    print("codes_dc: no vmeasure in the deck, so ngspice fails")
    deck = tmp_path / "codes_dc.sp"
    deck.write_text(f"* no vmeasure\n.param vdd=1.8\n.include {BENCHES / 'code255.spice'}\nrload sc0 0 1k\n"
                    f".include {BENCHES / 'codes_dc_measure.spice'}\n.end\n")
    with pytest.raises(RuntimeError):
        ngspice.run(deck, tmp_path)
