"""Meanta production trim."""

import logging
import math
import numbers
from dataclasses import dataclass
from typing import Any, Callable, NoReturn

log = logging.getLogger(__name__)

TRIM_BITS = 5
TRIM_MAX = (1 << TRIM_BITS) - 1


class TrimError(Exception):
    """The part failed trim and must not be programmed."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    full_scale_ua: float
    error_pct: float


@dataclass(frozen=True)
class TrimProcedure:
    target_ua: float = 8.00
    tolerance_pct: float = 1.1
    reading_min_ua: float = 4.0
    reading_max_ua: float = 14.0
    power_up_wait_s: float = 0.260  # 226 ms to 0.5 LSB at ss_cold, so 34 ms (1.2 tau) of margin
    settle_wait_s: float = 0.160  # 132 ms after the write of code 16 at ss_cold, so 28 ms (1.0 tau) of margin

    # With FAST: the holds with FAST high and the wait after it falls, each at or above the
    # fast_power_up testbench's timing, which holds every corner
    fast_power_up_hold_s: float = 1.0e-3
    fast_write_hold_s: float = 0.3e-3
    fast_release_wait_s: float = 0.1e-3

    def run(
        self,
        measure: Callable[[], Any],
        apply: Callable[[int], Any],
        program: Callable[[int], Any],
        wait: Callable[[float], Any],
        fast: Callable[[bool], Any] | None = None,
    ) -> TrimResult:
        def drive_fast(level: bool) -> None:
            try:
                fast(level)
            except Exception as error:
                self._fail(f"FAST could not be driven {'high' if level else 'low'}: {error}")

        def settle(hold_s: float) -> None:
            wait(hold_s)

            # Never measure with FAST high, because the filter is then bypassed
            if fast is not None:
                drive_fast(False)
                wait(self.fast_release_wait_s)

        def read(code: int, step: str) -> float:
            if fast is not None:
                drive_fast(True)
            apply(code)
            settle(self.fast_write_hold_s if fast is not None else self.settle_wait_s)
            value = self._checked(measure(), code)
            log.info("%s code %d: %.4f uA", step, code, value)
            return value

        # Let the gate line settle
        if fast is not None:
            log.info("power-up hold %.1f ms with FAST high", self.fast_power_up_hold_s * 1e3)
            drive_fast(True)
            settle(self.fast_power_up_hold_s)
        else:
            log.info("power-up wait %.0f ms", self.power_up_wait_s * 1e3)
            wait(self.power_up_wait_s)

        # Search from the MSB
        code = 0
        for bit in reversed(range(TRIM_BITS)):
            trial = code | (1 << bit)
            if read(trial, "trial") < self.target_ua:
                code = trial
        log.info("search ended on code %d", code)

        # Check the bracket
        low = read(code, "check")
        if code == 0 and low > self.target_ua:
            self._fail(f"code 0 reads above target ({low:.4f} uA), trim range too high")
        if code == TRIM_MAX and low < self.target_ua:
            self._fail(f"code {TRIM_MAX} reads below target ({low:.4f} uA), trim range too low")

        # Pick the nearer code
        chosen = code
        if code < TRIM_MAX:
            high = read(code + 1, "check")
            if abs(high - self.target_ua) < abs(low - self.target_ua):
                chosen = code + 1
        log.info("chose code %d", chosen)

        # Re-measure before programming
        final = read(chosen, "verify")
        error_pct = 100.0 * (final - self.target_ua) / self.target_ua
        if abs(error_pct) > self.tolerance_pct:
            self._fail(
                f"re-measure at code {chosen} reads {final:.4f} uA ({error_pct:+.2f}%), "
                f"outside {self.target_ua:.2f} uA +/-{self.tolerance_pct}%"
            )

        program(chosen)
        log.info("programmed code %d, %.4f uA (%+.2f%%)", chosen, final, error_pct)
        return TrimResult(chosen, final, error_pct)

    def _checked(self, reading: Any, code: int) -> float:
        if reading is None:
            self._fail(f"code {code}: reading is missing")
        if isinstance(reading, bool) or not isinstance(reading, numbers.Real):
            self._fail(f"code {code}: reading {reading!r} is not a number")
        value = float(reading)
        if not math.isfinite(value):
            self._fail(f"code {code}: reading {value} is not finite")
        if not self.reading_min_ua <= value <= self.reading_max_ua:
            self._fail(
                f"code {code}: reading {value:.4g} uA is outside "
                f"{self.reading_min_ua:g} to {self.reading_max_ua:g} uA"
            )
        return value

    @staticmethod
    def _fail(reason: str) -> NoReturn:
        log.warning("part failed: %s", reason)
        raise TrimError(reason)
