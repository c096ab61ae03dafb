import importlib.util

import numpy as np
import pytest

from reeve import measure

SPEC = importlib.util.spec_from_file_location("filter_step_post", "benches/filter_step/filter_step_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)


def _samples(before_mv, after_mv):
    count = post.FIRST_JUDGED + post.SAMPLES
    expected = np.zeros(count)
    measured = expected.copy()
    measured[post.FIRST_JUDGED - 1] = before_mv * 1e-3
    measured[post.FIRST_JUDGED] = after_mv * 1e-3
    return measured, expected


def test_step_error_judges_24_samples_from_the_first_the_step_reaches():
    assert post.FIRST_JUDGED == post.STEP_SAMPLE + 1 and post.SAMPLES == 24
    # the sample just before the first judged one counts only before the step, in both orders
    assert post.step_errors(*_samples(3.0, 1.0)) == pytest.approx((1.0, 3.0))
    assert post.step_errors(*_samples(1.0, 3.0)) == pytest.approx((3.0, 1.0))


def test_step_error_takes_the_last_judged_sample():
    measured, expected = _samples(0.0, 0.0)
    measured[-1] = 2e-3
    assert post.step_errors(measured, expected) == pytest.approx((2.0, 0.0))


def test_step_error_rejects_a_short_record():
    measured, expected = _samples(0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        post.step_errors(measured[:-1], expected[:-1])


def test_first_strobe_is_the_one_after_the_six_sample_clear():
    # supply ramp to 1 us, then the 87th clk edge of a 5.5 MHz clock
    assert post.FIRST_STROBE == pytest.approx(1e-6 + 86 / 5.5e6 + 1e-9)
    assert post.FIRST_GAP_BOUNDARIES == 11 and post.GAP_BOUNDARIES == 12
