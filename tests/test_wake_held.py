import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kempas import converter
from kempas.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("wake_held", Path(__file__).resolve().parent.parent / "benches" / "wake_held.py")
wake_held = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wake_held)

# codes every conversion from the first kept one, 618 ns after the release
TIMES = wake_held.RELEASE + 618e-9 + converter.CONVERSION * np.arange(14)


def test_two_codes_in_turn_are_half_an_lsb_from_their_mean():
    codes = np.array([167, 166] * 7)
    settled, deviation = wake_held.judged(TIMES, codes)
    assert settled == pytest.approx(166.5)
    assert deviation == pytest.approx(0.5)


def test_a_growing_pattern_misses_the_wake_row():
    # one code further each conversion, as the loop did with a above 1
    codes = np.array([167, 166, 168, 165, 169, 164, 170, 163, 171, 162, 172, 161, 173, 160])
    settled, deviation = wake_held.judged(TIMES, codes)
    assert deviation > wake_held.TOLERANCE_LSB
    assert deviation == pytest.approx(5.5)


def test_codes_before_the_settling_time_do_not_count():
    codes = np.array([150, 180, 160, 170] + [167] * 10)
    settled, deviation = wake_held.judged(TIMES, codes)
    assert settled == 167
    assert deviation == 0


def test_only_the_judged_count_is_taken():
    codes = np.array([167] * 12 + [200, 200])
    assert wake_held.judged(TIMES, codes) == (167, 0)


def test_too_few_codes_after_the_settling_time_fail():
    with pytest.raises(MeasureError, match="codes follow"):
        wake_held.judged(TIMES[:8], np.full(8, 167))
