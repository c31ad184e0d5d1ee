"""Meanta trim tests."""

import logging
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from meanta.trim import TrimError, TrimProcedure

CASES = Path(__file__).parent / "cases" / "trim_devices.toml"
TARGET_UA = 8.00
TOLERANCE_PCT = 1.1
POWER_UP_WAIT_S = 0.260
SETTLE_WAIT_S = 0.160

# Gate line at ss_cold, its slowest corner (gate_line bench, extracted array): tau, and the
# exponential tails after power-up and after the search's write of code 16 over code 0, in LSB
SLOWEST_TAU_MS = 27.417
POWER_UP_TAIL_LSB = 1881
WRITE_TAIL_LSB = 62.1


def full_scale_ua(iref_ua, code):
    return iref_ua * (54 + code) / 66 * 255 / 32


class FakeDut:
    """A part on a simulated tester, with its own clock for settling."""

    def __init__(self, iref_ua, gain=1.0, tau_ms=0.0, bad_at=None, reading=None,
                 missing=False, drift_from=None, drift=1.0, fast_tau_ms=None, **_):
        self.iref_ua = iref_ua
        self.gain = gain
        self.tau_s = tau_ms * 1e-3
        self.filter_tau_s = self.tau_s
        self.fast_tau_s = None if fast_tau_ms is None else fast_tau_ms * 1e-3
        self.fast_high = False
        self.bad_at = bad_at
        self.bad_reading = None if missing else reading
        self.drift_from = drift_from
        self.drift = drift
        self.events = []
        self.programmed = []
        self.measurements = 0

        # Power up from zero current at trim code 0
        self.now = 0.0
        self.applied_at = 0.0
        self.start_ua = 0.0
        self.final_ua = self.law(0)

    def law(self, code):
        return full_scale_ua(self.iref_ua, code) * self.gain

    def current(self):
        if self.tau_s == 0:
            return self.final_ua
        decay = math.exp(-(self.now - self.applied_at) / self.tau_s)
        return self.final_ua + (self.start_ua - self.final_ua) * decay

    def apply(self, code):
        assert 0 <= code <= 31
        self.events.append(("apply", code))
        self.start_ua = self.current()
        self.applied_at = self.now
        self.final_ua = self.law(code)

    def wait(self, seconds):
        self.events.append(("wait", seconds))
        self.now += seconds

    def fast(self, level):
        # Restart the exponential from where it is, with the time constant of the new state
        self.events.append(("fast", level))
        self.start_ua = self.current()
        self.applied_at = self.now
        self.fast_high = level
        self.tau_s = self.fast_tau_s if level else self.filter_tau_s

    def measure(self):
        assert not self.fast_high, "a reading was taken with FAST high"
        self.measurements += 1
        self.events.append(("measure",))
        if self.measurements == self.bad_at:
            return self.bad_reading
        value = self.current()
        if self.drift_from is not None and self.measurements >= self.drift_from:
            value *= self.drift
        return value

    def program(self, code):
        self.events.append(("program", code))
        self.programmed.append(code)

    @property
    def applied(self):
        return [event[1] for event in self.events if event[0] == "apply"]

    def run(self, procedure, fast=False):
        return procedure.run(self.measure, self.apply, self.program, self.wait, self.fast if fast else None)


def load_devices():
    devices = tomllib.loads(CASES.read_text())["device"]
    assert devices, f"no devices in {CASES}"
    return {device["name"]: device for device in devices}


DEVICES = load_devices()
FAILING = [name for name, device in DEVICES.items() if "error" in device]
assert FAILING, "no failing devices in the cases file"


def nearest_code(iref_ua):
    codes = np.arange(32)
    return int(np.argmin(np.abs(full_scale_ua(iref_ua, codes) - TARGET_UA)))


def assert_waits(dut):
    # Check the power-up wait comes first and alone
    assert dut.events[0][0] == "wait"
    assert dut.events[0][1] == pytest.approx(POWER_UP_WAIT_S)
    waits = [event[1] for event in dut.events if event[0] == "wait"]
    assert waits == pytest.approx([POWER_UP_WAIT_S] + [SETTLE_WAIT_S] * len(dut.applied))

    # Check every apply is followed by the settle wait and then a reading
    body = dut.events[1:]
    if body and body[-1][0] == "program":
        body = body[:-1]
    assert len(body) % 3 == 0
    for index in range(0, len(body), 3):
        apply, wait, measure = body[index:index + 3]
        assert apply[0] == "apply"
        assert wait == ("wait", pytest.approx(SETTLE_WAIT_S))
        assert measure == ("measure",)


def assert_trimmed(dut, result, code):
    assert result.code == code
    assert dut.programmed == [code]
    assert dut.events[-1] == ("program", code)
    assert abs(result.full_scale_ua - TARGET_UA) <= TARGET_UA * TOLERANCE_PCT / 100
    assert result.full_scale_ua == pytest.approx(dut.law(code), rel=1e-3)
    assert_waits(dut)


def test_law_endpoints():
    assert full_scale_ua(1.00, 0) == pytest.approx(6.52, abs=0.005)
    assert full_scale_ua(1.00, 31) == pytest.approx(10.26, abs=0.005)
    assert full_scale_ua(1.00, 12) == pytest.approx(7.97, abs=0.005)


def test_known_answer():
    case = DEVICES["nominal"]
    dut = FakeDut(**case)
    result = dut.run(TrimProcedure())
    print(f"nominal: code {result.code}, {result.full_scale_ua:.4f} uA")

    # Expect a search ending on cleared bits, then 12 and 13 checked
    assert dut.applied == case["applied"]
    assert dut.applied[:5] == [16, 8, 12, 14, 13]
    assert dut.applied[5:7] == [12, 13]
    assert case["code"] == 12
    assert_trimmed(dut, result, 12)
    assert result.error_pct == pytest.approx(-0.39, abs=0.01)


def test_references_twenty_percent_off_share_one_procedure():
    procedure = TrimProcedure()
    expected = {1.20: nearest_code(1.20), 0.80: nearest_code(0.80)}
    assert expected == {1.20: 1, 0.80: 29}

    # Run both orders, with a failed part in between
    for iref_ua in (1.20, 0.80, 0.75, 0.80, 1.20):
        dut = FakeDut(iref_ua)
        if iref_ua == 0.75:
            with pytest.raises(TrimError):
                dut.run(procedure)
            assert dut.programmed == []
            print(f"iref {iref_ua:.2f} uA: failed as expected")
            continue
        result = dut.run(procedure)
        print(f"iref {iref_ua:.2f} uA: code {result.code}, {result.full_scale_ua:.4f} uA")
        assert_trimmed(dut, result, expected[iref_ua])


def test_settling_device():
    case = DEVICES["settling_17ms"]
    dut = FakeDut(**case)
    result = dut.run(TrimProcedure())
    print(f"settling: code {result.code}, {result.full_scale_ua:.4f} uA")

    assert dut.tau_s == pytest.approx(0.017)
    assert_trimmed(dut, result, case["code"])
    assert dut.applied[:5] == [16, 8, 12, 14, 13]


def test_waits_cover_the_slowest_gate_line():
    procedure = TrimProcedure()
    assert procedure.power_up_wait_s == pytest.approx(POWER_UP_WAIT_S)
    assert procedure.settle_wait_s == pytest.approx(SETTLE_WAIT_S)

    # Decay each tail over its wait, and keep one tau in hand
    tau_s = SLOWEST_TAU_MS * 1e-3
    power_up = POWER_UP_TAIL_LSB * math.exp(-procedure.power_up_wait_s / tau_s)
    write = WRITE_TAIL_LSB * math.exp(-procedure.settle_wait_s / tau_s)
    print(f"ss_cold: {power_up:.3f} LSB left after power-up, {write:.3f} LSB after the write of code 16")
    assert power_up < 0.5 / math.e
    assert write < 0.5 / math.e

    # Check the old waits would have failed
    assert POWER_UP_TAIL_LSB * math.exp(-0.200 / tau_s) > 0.5
    assert WRITE_TAIL_LSB * math.exp(-0.100 / tau_s) > 0.5


def test_readings_settle_on_the_slowest_gate_line():
    dut = FakeDut(1.00, tau_ms=SLOWEST_TAU_MS)
    errors = []

    # Record each reading against the settled law of the code applied
    def measure():
        value = FakeDut.measure(dut)
        errors.append(abs(value - dut.final_ua) / (dut.final_ua / 255))
        return value

    dut.measure = measure
    result = dut.run(TrimProcedure())
    print(f"tau {SLOWEST_TAU_MS} ms: code {result.code}, worst reading {max(errors):.3f} LSB off")
    assert_trimmed(dut, result, 12)
    assert len(errors) == 8
    assert max(errors) < 0.5


@pytest.mark.parametrize("name", FAILING)
def test_part_fails(name):
    case = DEVICES[name]
    dut = FakeDut(**case)
    with pytest.raises(TrimError, match=case["error"]) as failure:
        dut.run(TrimProcedure())
    print(f"{name}: failed, {failure.value}")

    assert dut.programmed == []
    assert all(event[0] != "program" for event in dut.events)


def test_required_failures_are_listed():
    required = {
        "reading_missing", "reading_nan", "reading_overload", "reading_zero",
        "reading_garbled", "reading_ten_times", "iref_plus_25pct",
        "iref_minus_25pct", "remeasure_drift",
    }
    assert required <= set(FAILING)


def test_progress_lines_can_be_silenced(caplog):
    # Report one line per step
    with caplog.at_level(logging.INFO, logger="meanta.trim"):
        FakeDut(1.00).run(TrimProcedure())
    messages = [record.getMessage() for record in caplog.records]
    assert "trial code 16: 8.4517 uA" in messages
    assert "programmed code 12, 7.9688 uA (-0.39%)" in messages
    assert len(messages) >= 10

    # Stay quiet above INFO
    caplog.clear()
    with caplog.at_level(logging.WARNING, logger="meanta.trim"):
        FakeDut(1.00).run(TrimProcedure())
    assert caplog.records == []


# fast_power_up testbench at ss_cold, its slowest corner, in ms: the power-up to 0.5 LSB with FAST
# high until 1 ms, and the write of trim code 28 over code 12, 16 codes as in the search's first
# write, to 0.5 LSB with FAST high
FAST_POWER_UP_MS = 0.334
FAST_WRITE_MS = 0.104
FAST_TAU_MS = 0.03


def fast_waits(dut):
    return [event[1] for event in dut.events if event[0] == "wait"]


@pytest.mark.parametrize("fast", [False, True])
def test_known_answer_and_reference_errors_in_both_modes(fast):
    print(f"FAST {'driven' if fast else 'not driven'}: nominal, then 1.20 and 0.80 uA in both orders")
    for iref_ua, code in ((1.00, 12), (1.20, 1), (0.80, 29), (1.20, 1)):
        dut = FakeDut(iref_ua, tau_ms=SLOWEST_TAU_MS, fast_tau_ms=FAST_TAU_MS)
        result = dut.run(TrimProcedure(), fast=fast)
        assert result.code == code and dut.programmed == [code]
        assert result.full_scale_ua == pytest.approx(dut.law(code), rel=1e-3)
        if iref_ua == 1.00:
            assert dut.applied == DEVICES["nominal"]["applied"]


def test_fast_mode_sequence_and_waits():
    procedure = TrimProcedure()
    dut = FakeDut(1.00, tau_ms=SLOWEST_TAU_MS, fast_tau_ms=FAST_TAU_MS)
    result = dut.run(procedure, fast=True)
    waits = fast_waits(dut)
    print(f"code {result.code}, {len(dut.applied)} readings, {1e3 * sum(waits):.2f} ms of waits")

    # Every reading follows FAST high, the code, the hold, FAST low and the release wait
    assert dut.events[:4] == [("fast", True), ("wait", procedure.fast_power_up_hold_s), ("fast", False),
                              ("wait", procedure.fast_release_wait_s)]
    body = dut.events[4:-1]
    assert len(body) == 6 * len(dut.applied)
    for index in range(0, len(body), 6):
        assert body[index] == ("fast", True) and body[index + 1][0] == "apply"
        assert body[index + 2:index + 6] == [("wait", procedure.fast_write_hold_s), ("fast", False),
                                             ("wait", procedure.fast_release_wait_s), ("measure",)]
    assert dut.events[-1] == ("program", 12)
    assert sum(waits) <= 20e-3


def test_fast_waits_follow_the_slowest_corner():
    procedure = TrimProcedure()
    print(f"ss_cold with FAST: power-up {FAST_POWER_UP_MS} ms, write {FAST_WRITE_MS} ms")
    assert FAST_POWER_UP_MS > 0 and FAST_WRITE_MS > 0
    assert procedure.fast_power_up_hold_s >= 1.5 * FAST_POWER_UP_MS * 1e-3
    assert procedure.fast_write_hold_s >= 1.5 * FAST_WRITE_MS * 1e-3
    readings = 8
    total = procedure.fast_power_up_hold_s + (readings + 1) * procedure.fast_release_wait_s + readings * procedure.fast_write_hold_s
    assert total <= 20e-3


def test_reading_with_fast_high_is_caught():
    print("a tester whose FAST line sticks high")
    dut = FakeDut(1.00, fast_tau_ms=FAST_TAU_MS)

    def stuck(level):
        FakeDut.fast(dut, True)

    with pytest.raises(AssertionError, match="FAST high"):
        TrimProcedure().run(dut.measure, dut.apply, dut.program, dut.wait, stuck)
    assert dut.programmed == []


@pytest.mark.parametrize("fails_on", [1, 2, 7])
def test_fast_callback_that_raises_fails_the_part(fails_on):
    dut = FakeDut(1.00, fast_tau_ms=FAST_TAU_MS)
    calls = []

    def fast(level):
        calls.append(level)
        if len(calls) == fails_on:
            raise OSError("FAST relay open")
        dut.fast(level)

    with pytest.raises(TrimError, match="FAST could not be driven"):
        TrimProcedure().run(dut.measure, dut.apply, dut.program, dut.wait, fast)
    print(f"FAST failed on call {fails_on}: nothing programmed")
    assert dut.programmed == []
