#!/usr/bin/env python3
"""Meanta behavioural model from block runs"""

import logging
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meanta import linearity, ngspice  # noqa: E402
from meanta.trim import TRIM_MAX, TrimError, TrimProcedure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BITS = 8
NOMINAL_TRIM = 12
V_HOLD = 0.9
V_HIGH = 1.4
KNEE_TOP = 0.2
KNEE_STEP = 0.025

# With mismatch drawn, Newton's method never converges on the array from its seeds, and the
# dynamic gmin stepping that ngspice falls back on takes about 250 iterations an op. Three
# fixed gmin steps reach the same operating point in under 40.
SOLVER = ".option klu noopiter gminsteps=3"

# A reference 20% low, so that trim moves the unit current by a quarter and the untrimmed
# and trimmed sweeps differ in more than scale
IREF_DEFAULT = "0.8u"


def trim_deck(header, netlist):
    """The trim mirror alone at every trim code, its two outputs held where the reference cells and the bias diode hold them."""
    lines = []
    for code in range(TRIM_MAX + 1):
        lines += [f"alter vtrimcode dc={code}", "op", "let reference = i(vit)", "let bias = i(vib)",
                  f'echo "reference_{code} = $&reference"', f'echo "bias_{code} = $&bias"']
    control = "\n".join(lines)
    return f"""* trim mirror alone at every trim code
.include {netlist}
.param trim={NOMINAL_TRIM} iref={IREF_DEFAULT}
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
.include {ROOT}/benches/trim_pins.spice
xtrim iref trim0 trim1 trim2 trim3 trim4 it ib vdd 0 mirror_trim
vit it 0 0.74
vib ib 0 1.03
.nodeset v(iref)=0.93 v(xtrim.fold)={{vdd-1.1}} v(xtrim.pcas)={{vdd-1.15}}
.include {header}
.control
set num_threads=1
let input = @iref[dc] * 1e6
echo "iref_ua = $&input"
{control}
.endc
.end
"""


def code_pins(code, vdd):
    """alter lines that put a code on the D and DB lines."""
    lines = []
    for bit in range(BITS):
        high = (code >> bit) & 1
        lines += [f"alter vd{bit} dc={vdd * high:g}", f"alter vdb{bit} dc={vdd * (1 - high):g}"]
    return lines


def array_deck(header, netlist, vdd, trim, codes, swept):
    """The array alone fed the trim mirror's two currents at each trim code asked for.

    Every deck of a run holds the same netlist, so that a mismatch sample draws the same array
    in each, and only its control lines change. At the codes in codes it runs code 0 and each
    bit alone, and at the codes in swept code 255 at 0.9 V and 1.4 V and below the knee.
    """
    pins = "\n".join(f"vd{bit} d{bit} 0 0\nvdb{bit} db{bit} 0 {vdd:g}" for bit in range(BITS))
    lines = []
    for code in sorted(set(codes) | set(swept)):
        lines += [f"alter iref dc={trim[f'reference_{code}']!r}", f"alter ibias dc={trim[f'bias_{code}']!r}"]
        if code in codes:
            lines += code_pins(0, vdd) + ["op", "let current = -i(vhold)", f'echo "zero_{code} = $&current"']
            for bit in range(BITS):
                lines += code_pins(1 << bit, vdd) + ["op", "let current = -i(vhold)", f'echo "bit{bit}_{code} = $&current"']
        if code in swept:
            lines += code_pins(255, vdd)
            lines += ["op", "let current = -i(vhold)", f'echo "full_{code} = $&current"']
            lines += [f"alter vhold dc={V_HIGH}", "op", "let current = -i(vhold)", f'echo "high_{code} = $&current"']
            lines += [f"alter vhold dc={V_HOLD}", f"dc vhold 0 {KNEE_TOP} {KNEE_STEP}", "let current = -i(vhold)",
                      f"wrdata knee_{code}.txt current", f"alter vhold dc={V_HOLD}"]
    control = "\n".join(lines)
    return f"""* current array alone at the reference current of each trim code
.include {netlist}
vdd vdd 0 {{vdd}}
{pins}
iref vdd gref 1u
ibias vdd vcas 1.5u
xbias vcas 0 bias_cascode
xarr out vdd d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 gref gref vcas 0 dac_array
vhold out 0 {V_HOLD}
.nodeset v(gref)=0.74 v(vcas)=1.03
.include {header}
{SOLVER}
.control
set num_threads=1
* Keep only the output current, because ngspice otherwise stores every node of the array for each op
save vhold#branch
{control}
.endc
.end
"""


def read_knee(path):
    """Output voltage and current below the knee at code 255."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path} can't be read: {error}") from None
    if table.shape[0] < 5 or table.shape[1] < 2 or not np.all(np.isfinite(table[:, :2])):
        raise RuntimeError(f"{path} holds no usable sweep below the knee")
    return table[:, 0], table[:, 1]


class Array:
    """Bit-group currents and leakage of one block run of the array, and its output characteristic where swept."""

    def __init__(self, figures, code):
        self.zero = figures[f"zero_{code}"]
        self.bits = [figures[f"bit{bit}_{code}"] - self.zero for bit in range(BITS)]
        if min(self.bits) <= 0:
            raise RuntimeError(f"trim code {code}: a bit group carries no current: {self.bits}")
        self.g_rel = None
        self.v_knee = None

    def sweep(self, figures, code, voltages, currents):
        full, high = figures[f"full_{code}"], figures[f"high_{code}"]
        self.g_rel = (high - full) / (full * (V_HIGH - V_HOLD))
        self.v_knee = fit_knee(voltages, currents / (full * (1 + self.g_rel * (voltages - V_HOLD))))

    def parameters(self, output):
        values = {f"i{bit}": current for bit, current in enumerate(self.bits)}
        values.update(i_zero=self.zero, v_ref=V_HOLD, g_rel=output.g_rel, v_knee=output.v_knee)
        return values


def fit_knee(voltages, shape):
    """The v_knee of tanh(V / v_knee) / tanh(V_HOLD / v_knee) that meets the measured shape where it rises through half."""
    above = np.nonzero(shape >= 0.5)[0]
    if above.size == 0 or above[0] == 0:
        raise RuntimeError(f"the output current does not rise through half of full scale between 0 and {KNEE_TOP} V")
    index = above[0]
    voltage = float(np.interp(0.5, shape[index - 1:index + 1], voltages[index - 1:index + 1]))
    # For v_knee well below V_HOLD the denominator is 1
    return voltage / math.atanh(0.5)


def model_card(name, array, output):
    values = " ".join(f"{key}={value!r}" for key, value in array.parameters(output).items())
    return f".model {name} meanta_dac {values}"


def full_scale_deck(array, output, vdd):
    """The model alone at code 255, OUT held."""
    pins = " ".join(["high"] * BITS)
    return f"""* model at code 255
vhigh high 0 {vdd:g}
vhold out 0 {V_HOLD}
nmodel out 0 {pins} meanta_model
{model_card("meanta_model", array, output)}
.control
set num_threads=1
op
let current = -i(vhold)
echo "full_scale = $&current"
.endc
.end
"""


def codes_deck(untrimmed, trimmed, vdd, table):
    """The model at every code, untrimmed and trimmed side by side, OUT held."""
    decoders = "\n".join(f"bd{bit} p{bit} 0 v={vdd:g}*(floor((v(code)+0.5)/{2 ** bit})-2*floor((v(code)+0.5)/{2 ** (bit + 1)}))"
                         for bit in range(BITS))
    pins = " ".join(f"p{bit}" for bit in reversed(range(BITS)))
    return f"""* model at every code
vcode code 0 0
{decoders}
vuntrimmed untrimmed 0 {V_HOLD}
vtrimmed trimmed 0 {V_HOLD}
nuntrimmed untrimmed 0 {pins} model_untrimmed
ntrimmed trimmed 0 {pins} model_trimmed
{model_card("model_untrimmed", untrimmed, untrimmed)}
{model_card("model_trimmed", trimmed, trimmed)}
.control
set num_threads=1
dc vcode 0 255 1
let untrimmed = -i(vuntrimmed)
let trimmed = -i(vtrimmed)
wrdata {table} untrimmed trimmed
.endc
.end
"""


def macro_deck(header, netlist, code):
    """The whole macro at one trim code, code 255, OUT held."""
    return f"""* whole macro at trim code {code}
.include {netlist}
.include {ROOT}/benches/macro.spice
.include {ROOT}/benches/code255.spice
vhold out 0 {V_HOLD}
.param iref={IREF_DEFAULT}
.include {header}
{SOLVER}
.control
set num_threads=1
let input = @iref[dc] * 1e6
echo "iref_ua = $&input"
alter vtrimcode dc={code}
op
let current = -i(vhold)
echo "full_scale = $&current"
.endc
.end
"""


def read_codes(path):
    """Code, untrimmed and trimmed currents of the model's code sweep."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path} can't be read: {error}") from None
    if table.shape != (linearity.CODES, 4) or not np.allclose(table[:, 0], np.arange(linearity.CODES)):
        raise RuntimeError(f"{path} does not hold the 256 codes in order")
    return table[:, 1], table[:, 3]


def foreseen_codes(trim):
    """Trim codes that the search will likely try, with the nominal array gain of 255 / 32, and their neighbours.

    A forecast that misses only costs another deck on the same netlist.
    """
    tried = []
    state = {"code": None}

    def apply(code):
        state["code"] = code
        tried.append(code)

    logging.disable(logging.INFO)
    try:
        found = TrimProcedure().run(
            measure=lambda: trim[f"reference_{state['code']}"] * 255 / 32 * 1e6,
            apply=apply,
            program=lambda code: None,
            wait=lambda seconds: None,
        ).code
    except TrimError:
        found = NOMINAL_TRIM
    finally:
        logging.disable(logging.NOTSET)
    codes = {NOMINAL_TRIM, *tried, *(code for code in (found - 1, found, found + 1) if 0 <= code <= TRIM_MAX)}
    return {"codes": sorted(codes), "swept": sorted({NOMINAL_TRIM, found})}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = os.environ["SIGNOFF_SEED"]
    logging.basicConfig(level=logging.INFO, format="model: %(message)s", stream=sys.stdout)

    # Run the trim mirror alone at every trim code
    print("model: trim mirror alone at 32 trim codes", flush=True)
    deck = folder / "trim.sp"
    deck.write_text(trim_deck(header, netlist))
    trim = ngspice.figures(ngspice.run(deck, folder))
    iref_ua = trim["iref_ua"]

    # Foresee the codes that the search will try, from the trim mirror and the array's nominal gain
    foreseen = foreseen_codes(trim)
    print(f"model: array alone at trim codes {', '.join(map(str, foreseen['codes']))}", flush=True)
    arrays = {}
    outputs = {}

    def run_array(codes, swept, name):
        deck = folder / f"{name}.sp"
        deck.write_text(array_deck(header, netlist, vdd, trim, codes, swept))
        figures = ngspice.figures(ngspice.run(deck, folder))
        for code in codes:
            arrays[code] = Array(figures, code)
        for code in swept:
            arrays[code].sweep(figures, code, *read_knee(folder / f"knee_{code}.txt"))
            outputs[code] = arrays[code]

    run_array(foreseen["codes"], foreseen["swept"], "array")

    # Run any code that the search needs and the forecast missed, on the same netlist
    def array_at(code, swept=False):
        if code not in arrays:
            print(f"model: array alone at trim code {code}, which the forecast missed", flush=True)
            run_array([code], [code] if swept else [], f"array_{code}")
        elif swept and code not in outputs:
            print(f"model: output of the array alone at trim code {code}, which the forecast missed", flush=True)
            run_array([], [code], f"array_{code}_output")
        return arrays[code]

    full_scales = {}

    def model_full_scale(code):
        if code not in full_scales:
            deck = folder / f"full_scale_{code}.sp"
            deck.write_text(full_scale_deck(array_at(code), outputs[NOMINAL_TRIM], vdd))
            full_scales[code] = ngspice.figure(ngspice.run(deck, folder), "full_scale")
        return full_scales[code]

    # Search the trim code on the model with the production procedure
    state = {"code": None}
    result = TrimProcedure().run(
        measure=lambda: model_full_scale(state["code"]) * 1e6,
        apply=lambda code: state.update(code=code),
        program=lambda code: None,
        wait=lambda seconds: None,
    )
    array_at(result.code, swept=True)

    # Sweep every code on the model, untrimmed and at the code found
    print(f"model: 256 codes at trim codes {NOMINAL_TRIM} and {result.code}", flush=True)
    table = folder / "model_codes.txt"
    deck = folder / "codes.sp"
    deck.write_text(codes_deck(array_at(NOMINAL_TRIM), array_at(result.code), vdd, table))
    ngspice.run(deck, folder)
    untrimmed, trimmed = read_codes(table)
    np.savetxt(folder / "codes.txt", np.column_stack([np.arange(linearity.CODES), untrimmed, trimmed]), fmt=["%d", "%.9e", "%.9e"])

    # Simulate the whole macro at the code found, in a nominal run only. A mismatch sample's
    # macro draws its array apart from the array-alone deck, so the two full scales would come
    # from different arrays, and the agreement row reads the nominal runs alone.
    macro = None
    if sample:
        print(f"model: mismatch sample {sample}, so the whole macro is left out", flush=True)
    else:
        print(f"model: whole macro at trim code {result.code}", flush=True)
        deck = folder / "macro.sp"
        deck.write_text(macro_deck(header, netlist, result.code))
        macro = ngspice.figures(ngspice.run(deck, folder))
        if abs(macro["iref_ua"] - iref_ua) > 1e-9:
            raise RuntimeError(f"the trim mirror ran at IREF {iref_ua} uA and the macro at {macro['iref_ua']} uA")

    inl = linearity.worst(linearity.endpoint_inl(untrimmed))
    inl_trimmed = linearity.worst(linearity.endpoint_inl(trimmed))
    model_fs = trimmed[-1]
    found = outputs[result.code]
    print(f"iref_ua = {iref_ua:.6g}")
    print(f"trim_code = {result.code}")
    print(f"inl_lsb = {inl:.6g}")
    print(f"inl_trimmed_lsb = {inl_trimmed:.6g}")
    print(f"inl_change_lsb = {inl_trimmed - inl:.6g}")
    print(f"dnl_lsb = {linearity.worst(linearity.dnl(trimmed)):.6g}")
    print(f"dnl_untrimmed_lsb = {linearity.worst(linearity.dnl(untrimmed)):.6g}")
    print(f"fs_untrimmed_ua = {untrimmed[-1] * 1e6:.6g}")
    print(f"fs_model_ua = {model_fs * 1e6:.6g}")
    if macro:
        print(f"fs_macro_ua = {macro['full_scale'] * 1e6:.6g}")
        print(f"fs_error_pct = {100 * abs(model_fs - macro['full_scale']) / macro['full_scale']:.6g}")
    print(f"g_rel_per_v = {found.g_rel:.6g}")
    print(f"v_knee_v = {found.v_knee:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, TrimError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
