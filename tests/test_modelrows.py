import numpy as np
import pytest

from reeve import captable, model, modelrows, synthesis

TABLE = "design/reeve_captable.csv"


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


@pytest.fixture(scope="module")
def design():
    return synthesis.design()


def cubic_transfer(gain, cubic, span=5e-3, points=4001):
    inputs = np.linspace(-span, span, points)
    return model.Parameters(transfer_in_v=inputs, transfer_out_v=gain * inputs + cubic * inputs ** 3)


def test_ideal_gain_deviations_are_the_table_ones(table, design):
    ideal = model.Parameters()
    deviations = modelrows.gain_deviation_db(table, ideal, modelrows.GAIN_FREQUENCIES_HZ, design)
    assert np.all(np.abs(deviations) < 0.05)
    frequencies = np.array(modelrows.GAIN_FREQUENCIES_HZ)
    table_deviation = 20 * np.log10(np.abs(table.response(frequencies) / design.realization.response(frequencies)))
    assert np.allclose(deviations, table_deviation, atol=1e-9)
    assert modelrows.gain_deviation_db(table, ideal, 20e3, design) == pytest.approx(deviations[0])


def test_finite_gain_lowers_the_passband(table, design):
    gain = 300.0
    inputs = np.linspace(-5e-3, 5e-3, 3)
    parameters = model.Parameters(transfer_in_v=inputs, transfer_out_v=gain * inputs)
    deviation = modelrows.gain_deviation_db(table, parameters, 20e3, design)
    linear = model.linear_map(table, parameters, disturbances=False)
    expected = 20 * np.log10(abs(linear.response(20e3)[0, 10] / design.realization.response(20e3)[0]))
    assert deviation == pytest.approx(expected, abs=1e-12)
    assert -0.3 < deviation < -0.1


def test_least_attenuation_on_the_grid(table):
    grid = np.linspace(*modelrows.STOPBAND_HZ, modelrows.STOPBAND_POINTS)
    assert grid[1] - grid[0] == modelrows.STOPBAND_STEP_HZ == 50.0
    expected = np.min(synthesis.attenuation_db(table.response(grid)))
    assert modelrows.least_attenuation_db(model.linear_map(table, disturbances=False)) \
        == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(66.575, abs=1e-3)


def test_yield_with_tiny_and_large_mismatch(table):
    ideal = model.Parameters()
    share, worst = modelrows.stopband_yield_pct(table, ideal, draws=20, sigma_scale=1e-3)
    assert share == 100.0
    assert worst == pytest.approx(66.575, abs=0.01)
    share, worst = modelrows.stopband_yield_pct(table, ideal, draws=40, sigma_scale=30.0)
    assert 0.0 < share < 100.0
    assert worst < modelrows.ATTENUATION_MIN_DB
    with pytest.raises(ValueError):
        modelrows.stopband_yield_pct(table, ideal, draws=0)


def test_yield_at_the_kit_sigma(table):
    share, worst = modelrows.stopband_yield_pct(table, model.Parameters())
    assert share == 100.0
    assert modelrows.ATTENUATION_MIN_DB < worst < 66.575


def test_linear_models_have_no_distortion(table):
    inputs = np.linspace(-5e-3, 5e-3, 3)
    for parameters in (model.Parameters(), model.Parameters(transfer_in_v=inputs, transfer_out_v=500 * inputs)):
        assert modelrows.thd_dbc(table, parameters) < -200


@pytest.mark.parametrize("cubic", [-5e4, 5e4, -1e5])
def test_cubic_term_gives_the_third_harmonic_of_the_hand_model(table, cubic):
    # With v_out = A v + A3 v^3 the OTA input is v_out / A - A3 v_out^3 / A^4, an input offset in
    # each phase that the small-signal model carries to y at three times the sine's frequency.
    gain = 200.0
    frequency, peak = modelrows.THD_FREQUENCY_HZ, modelrows.THD_PEAK_V
    parameters = cubic_transfer(gain, cubic)
    linear = model.linear_map(table, cubic_transfer(gain, 0.0))
    phasors = linear.response(frequency)[0] * (-1j * peak)
    offsets = -cubic / gain ** 4 * phasors ** 3 / 4
    carried = np.array([linear.response(3 * frequency, ("offset", p))[0, 10] for p in range(1, 12)])
    expected = (carried @ offsets) / phasors[10]

    spectrum, fundamental = modelrows.output_spectrum(table, parameters)
    found = spectrum[3 * fundamental] / spectrum[fundamental]
    assert abs(found - expected) < 0.02 * abs(expected)
    thd = modelrows.thd_dbc(table, parameters)
    assert thd == pytest.approx(20 * np.log10(abs(expected)), abs=0.2)


def test_distortion_grows_with_the_sine(table):
    parameters = cubic_transfer(200.0, -5e4)
    assert modelrows.thd_dbc(table, parameters, peak_v=0.2) == pytest.approx(
        modelrows.thd_dbc(table, parameters, peak_v=0.4) - 20 * np.log10(4), abs=0.3)


def test_distortion_needs_coherent_samples(table):
    with pytest.raises(ValueError):
        modelrows.thd_dbc(table, model.Parameters(), frequency_hz=20.3e3)


def test_ktc_noise_at_85_c_is_the_synthesis_figure(table, design):
    parameters = model.Parameters(temperature_c=85.0)
    _, total = synthesis.noise_of(design.realization, design.sizing.integrating_f, design.sizing.output_f)
    assert modelrows.noise_uvrms(table, parameters) == pytest.approx(total * 1e6, rel=1e-3)
    assert modelrows.noise_uvrms(table, model.Parameters()) < modelrows.noise_uvrms(table, parameters)


def test_ook_ideal_and_with_slicer_offsets(table):
    pattern = synthesis.ook_long_pattern()
    assert modelrows.ook_bits_correct(table, model.Parameters()) == 32
    levels, decided_pattern, delay = modelrows.ook_decisions(table, model.Parameters())
    assert decided_pattern == pattern
    assert delay == 4
    assert np.all(np.abs(levels - 0.2 * np.array([int(b) for b in pattern])) < 0.01)
    # beyond the eye's half height the slicer loses the ones, or the zeros
    assert modelrows.ook_bits_correct(table, model.Parameters(slicer_offset_v=0.15)) == pattern.count("0")
    assert modelrows.ook_bits_correct(table, model.Parameters(slicer_offset_v=-0.15)) == pattern.count("1")
    assert modelrows.ook_bits_correct(table, model.Parameters(slicer_offset_v=0.05)) == 32
