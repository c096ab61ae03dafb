import numpy as np
import pytest

from reeve import measure


def write_columns(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def test_read_wrdata_pairs_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_columns(tmp_path / "a.txt", time, 2 * time, -time)
    read_time, signals = measure.read_wrdata(tmp_path / "a.txt", ["up", "down"])
    assert np.allclose(read_time, time)
    assert np.allclose(signals["up"], 2 * time)
    assert np.allclose(signals["down"], -time)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "none.txt", ["x"])


def test_read_wrdata_garbled_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "bad.txt", ["x"])


def test_read_wrdata_wrong_column_count_fails(tmp_path):
    time = np.linspace(0, 1, 5)
    write_columns(tmp_path / "a.txt", time, time)
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "a.txt", ["x", "y"])


def test_rising_edges_interpolate_and_ignore_falls():
    time = np.arange(0, 10.0)
    signal = np.array([0, 0, 1, 1, 0, 0, 0, 1, 1, 1.0])
    edges = measure.rising_edges(time, signal, 0.25)
    assert np.allclose(edges, [1.25, 6.25])


def test_sample_before_takes_earlier_point():
    time = np.linspace(0, 10, 101)
    signal = time.copy()
    assert np.allclose(measure.sample_before(time, signal, [5.0, 8.0], 2.0), [3.0, 6.0])
    with pytest.raises(measure.MeasurementError):
        measure.sample_before(time, signal, [1.0], 2.0)


def test_strobe_period_checked():
    sample = measure.PHASES * measure.CLOCK_PERIOD
    good = 1e-6 + sample * np.arange(5)
    measure.check_strobe_period(good, 5)
    with pytest.raises(measure.MeasurementError):
        measure.check_strobe_period(good, 6)
    skewed = good.copy()
    skewed[3] += measure.CLOCK_PERIOD
    with pytest.raises(measure.MeasurementError):
        measure.check_strobe_period(skewed, 5)


def test_phase_start_of_sample_two_phase_eight():
    period = measure.CLOCK_PERIOD
    strobes = 10e-6 + 11 * period * np.arange(4)
    assert measure.phase_start(strobes, 0, 1) == pytest.approx(10e-6 - 11 * period)
    assert measure.phase_start(strobes, 2, 8) == pytest.approx(10e-6 + 18 * period)


def test_worst_error_is_largest_magnitude_in_mv():
    assert measure.worst_error_mv([0.1, 0.2, 0.3], [0.1, 0.203, 0.3]) == pytest.approx(3.0)
    assert measure.worst_error_mv([0.1, 0.2, 0.3], [0.095, 0.2, 0.3]) == pytest.approx(5.0)
    assert measure.worst_error_mv([0.0, -0.4], [0.002, -0.39]) == pytest.approx(10.0)
    assert measure.worst_error_mv([0.002, -0.39], [0.0, -0.4]) == pytest.approx(10.0)


def test_worst_error_rejects_unequal_or_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.worst_error_mv([0.1, 0.2], [0.1])
    with pytest.raises(measure.MeasurementError):
        measure.worst_error_mv([], [])
    with pytest.raises(measure.MeasurementError):
        measure.worst_error_mv([np.nan], [0.0])


def test_bits_correct_counts_matches():
    assert measure.bits_correct([1.8, 0.0, 1.8, 1.8], [1, 0, 1, 1], 1.8) == 4
    assert measure.bits_correct([0.0, 1.8, 1.8, 1.8], [1, 0, 1, 1], 1.8) == 2
    assert measure.bits_correct([0.0, 0.0, 0.0, 0.0], [1, 0, 1, 1], 1.8) == 1


def test_bits_correct_rejects_bad_levels_and_lengths():
    with pytest.raises(measure.MeasurementError):
        measure.bits_correct([1.8, 0.9, 0.0, 1.8], [1, 0, 1, 1], 1.8)
    with pytest.raises(measure.MeasurementError):
        measure.bits_correct([1.8, 0.0], [1, 0, 1, 1], 1.8)
    with pytest.raises(measure.MeasurementError):
        measure.bits_correct([1.8], [2], 1.8)


def test_settling_time_of_an_exponential():
    time = np.linspace(0.0, 10e-6, 10001)
    tau = 1e-6
    rising = 0.9 * (1.0 - np.exp(-time / tau))
    # within 5 mV of 0.9 V after tau * ln(0.9 / 0.005), 5.19 us
    settled = measure.settling_time(time, rising, 10e-6, 5e-3)
    assert settled == pytest.approx(tau * np.log(0.9 / 0.005), rel=2e-3)
    falling = 0.9 * np.exp(-time / tau) + 0.45
    assert measure.settling_time(time, falling, 10e-6, 5e-3) == pytest.approx(settled, rel=2e-3)
    # a band twice as wide settles ln 2 time constants earlier
    wider = measure.settling_time(time, rising, 10e-6, 10e-3)
    assert settled - wider == pytest.approx(tau * np.log(2.0), rel=1e-2)


def test_settling_time_sees_a_late_kick():
    time = np.linspace(0.0, 10e-6, 10001)
    signal = np.where((time > 7e-6) & (time < 7.5e-6), 0.02, 0.0)
    assert measure.settling_time(time, signal, 10e-6, 5e-3) == pytest.approx(7.5e-6, abs=2e-9)


def test_settling_time_rejects_an_end_outside_the_run():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(time, np.zeros(101), 2e-6, 1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.settling_time(time, np.zeros(101), 0.0, 1e-3)


def test_falling_edges_at_known_instants():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.where((time > 2e-9) & (time < 6e-9), 1.8, 0.0)
    falls = measure.falling_edges(time, signal, 0.9)
    rises = measure.rising_edges(time, signal, 0.9)
    assert len(falls) == 1 and len(rises) == 1
    assert falls[0] == pytest.approx(6e-9, abs=2e-11)
    assert rises[0] == pytest.approx(2e-9, abs=2e-11)


def test_first_strobe_at_the_counted_instant():
    strobes = np.array([14.64e-6, 16.64e-6])
    assert measure.check_first_strobe(strobes, 14.636e-6) == pytest.approx(14.64e-6)


def test_first_strobe_early_or_late_by_a_clock_fails():
    expected = 14.636e-6
    for first in (expected - measure.CLOCK_PERIOD, expected + measure.CLOCK_PERIOD):
        with pytest.raises(measure.MeasurementError):
            measure.check_first_strobe(np.array([first]), expected)


def test_first_strobe_missing_fails():
    with pytest.raises(measure.MeasurementError):
        measure.check_first_strobe(np.array([]), 14.636e-6)


def test_clock_average_removes_a_ripple_at_the_clock():
    period = measure.CLOCK_PERIOD
    time = np.linspace(0, 20 * period, 20001)
    ripple = 0.9 + 2e-3 * np.sin(2 * np.pi * time / period) + 1e-3 * np.cos(4 * np.pi * time / period)
    grid, mean = measure.clock_average(time, ripple, period)
    assert grid[0] == pytest.approx(period)
    assert np.max(np.abs(mean - 0.9)) < 2e-6


def test_clock_average_of_a_ramp_lags_by_half_a_period():
    period = measure.CLOCK_PERIOD
    time = np.linspace(0, 10 * period, 1001)
    grid, mean = measure.clock_average(time, 3.0 * time / period, period)
    assert np.allclose(mean, 3.0 * (grid - period / 2) / period, atol=1e-9)


def test_clock_average_settles_earlier_than_the_rippling_node():
    period = measure.CLOCK_PERIOD
    time = np.linspace(0, 40 * period, 40001)
    node = 0.7 + 0.05 * np.exp(-time / (3 * period)) + 1.2e-3 * np.sin(2 * np.pi * time / period)
    until = 39.25 * period      # at a crest of the ripple, as a fixed read instant may fall
    grid, mean = measure.clock_average(time, node, period)
    assert measure.settling_time(grid, mean, until, 2e-3) < 12 * period
    assert measure.settling_time(time, node, until, 2e-3) > 30 * period


@pytest.mark.parametrize("time, signal", [
    (np.array([0.0, 1e-6, 1e-6, 2e-6]), np.zeros(4)),
    (np.array([0.0, 1e-8, 2e-8]), np.zeros(3)),
    (np.linspace(0, 1e-6, 10), np.zeros(9)),
])
def test_clock_average_of_a_garbled_record_fails(time, signal):
    with pytest.raises(measure.MeasurementError):
        measure.clock_average(time, signal, measure.CLOCK_PERIOD)


def test_common_mode_error_is_the_largest_deviation_from_vcm():
    # unequal deviations in both orders, one above and one below vcm
    assert measure.common_mode_error_mv([0.905, 0.888]) == pytest.approx(12.0)
    assert measure.common_mode_error_mv([0.888, 0.905]) == pytest.approx(12.0)
    assert measure.common_mode_error_mv([0.92], vcm=0.9) == pytest.approx(20.0)


def test_common_mode_error_rejects_empty_or_garbled_samples():
    with pytest.raises(measure.MeasurementError):
        measure.common_mode_error_mv([])
    with pytest.raises(measure.MeasurementError):
        measure.common_mode_error_mv([0.9, float("nan")])
