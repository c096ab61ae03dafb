import numpy as np
import pytest

from reeve import ook
from reeve.measure import CLOCK_PERIOD, PHASES, MeasurementError

SAMPLE = PHASES * CLOCK_PERIOD


def test_decision_delay_picks_the_settled_sample():
    response = [0.0, 0.3, 0.9, 1.2, 1.01, 0.95, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]
    assert ook.decision_delay(response, 6) == 4


def test_decision_delay_follows_the_sign_of_the_response():
    response = -np.array([0.0, 0.5, 0.98, 1.3, 1.0, 1.0, 1.0, 1.0])
    assert ook.decision_delay(response, 4) == 2


def test_decision_delay_stays_inside_the_bit():
    response = [0.0, 0.1, 0.2, 0.4, 1.0, 1.0]
    assert ook.decision_delay(response, 3) == 2


def test_decision_delay_short_or_garbled_fails():
    with pytest.raises(MeasurementError):
        ook.decision_delay([0.0, 1.0], 4)
    with pytest.raises(MeasurementError):
        ook.decision_delay([0.0, np.nan, 1.0, 1.0, 1.0], 2)
    with pytest.raises(MeasurementError):
        ook.decision_delay(np.zeros(10), 4)


def strobe_grid(count, first=10e-6):
    return first + SAMPLE * np.arange(count)


def test_first_sample_seeing_counts_from_the_end_of_phase_6():
    strobes = strobe_grid(10)
    end_of_phase_6_sample_2 = strobes[0] + SAMPLE + 6 * CLOCK_PERIOD
    assert ook.first_sample_seeing(strobes, end_of_phase_6_sample_2 - 5e-9) == 2
    assert ook.first_sample_seeing(strobes, end_of_phase_6_sample_2 + 5e-9) == 3


def test_first_sample_seeing_past_the_last_strobe_fails():
    with pytest.raises(MeasurementError):
        ook.first_sample_seeing(strobe_grid(3), 1.0)


def test_boundary_distance_is_symmetric():
    strobes = strobe_grid(4)
    assert ook.boundary_distance(strobes, strobes[1] + 3 * CLOCK_PERIOD + 20e-9) == pytest.approx(20e-9)
    assert ook.boundary_distance(strobes, strobes[1] + 3 * CLOCK_PERIOD - 30e-9) == pytest.approx(30e-9)
    assert ook.boundary_distance(strobes, strobes[2] + 0.4 * CLOCK_PERIOD) == pytest.approx(0.4 * CLOCK_PERIOD)
