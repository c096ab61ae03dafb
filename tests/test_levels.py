import numpy as np
import pytest

from reeve import captable, model, synthesis
from reeve.synthesis import Excursion

TABLE = "design/reeve_captable.csv"

# As printed by `PYTHONPATH=python python3 -m reeve.synthesis` for the committed table
STATE_LEVELS = {
    "step 0.4 V": [0.319, 0.242, 0.350, 0.323, 0.661, 0.453],
    "sine 0.4 V peak": [0.503, 0.596, 0.600, 0.600, 0.600, 0.400],
    "OOK 1011": [0.159, 0.121, 0.175, 0.161, 0.330, 0.227],
    "OOK 32 bits": [0.159, 0.121, 0.175, 0.161, 0.330, 0.227],
}
JUMPS = {
    "step 0.4 V": [0.721, 0.199, 0.223, 0.622, 0.437, 0.928, 0.199, 0.223, 0.622, 0.437, 0.207],
    "sine 0.4 V peak": [0.862, 0.682, 0.708, 0.968, 0.621, 0.875, 0.682, 0.708, 0.968, 0.621, 0.200],
    "OOK 1011": [0.360, 0.108, 0.111, 0.311, 0.219, 0.464, 0.108, 0.111, 0.311, 0.219, 0.104],
    "OOK 32 bits": [0.360, 0.123, 0.112, 0.311, 0.219, 0.464, 0.123, 0.112, 0.311, 0.219, 0.104],
}


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


@pytest.fixture(scope="module")
def found(table):
    return synthesis.excursions(table)


def test_levels_and_jumps_of_the_committed_table(found):
    assert [e.name for e in found] == list(STATE_LEVELS)
    for e in found:
        levels = list(e.state_levels()) + [e.output_level]
        assert levels == pytest.approx(STATE_LEVELS[e.name], abs=1.5e-3), e.name
        assert list(e.jumps) == pytest.approx(JUMPS[e.name], abs=1.5e-3), e.name


def test_worst_jump_into_each_phase(found):
    worst, names = synthesis.worst_jumps(found)
    assert worst[7] == pytest.approx(0.708, abs=1.5e-3) and names[7] == "sine 0.4 V peak"
    assert worst[8] == pytest.approx(0.968, abs=1.5e-3) and names[8] == "sine 0.4 V peak"
    assert worst[5] == pytest.approx(0.928, abs=1.5e-3) and names[5] == "step 0.4 V"


def test_phase_jumps_known_answer():
    outputs = np.arange(1.0, 23.0).reshape(2, 11) ** 2
    jumps = synthesis.phase_jumps(outputs)
    # sample 0 starts from the cleared output, sample 1 from phase 11 of sample 0
    assert jumps[0, 0] == 1.0
    assert jumps[0, 1] == 4.0 - 1.0
    assert jumps[0, 10] == 121.0 - 100.0
    assert jumps[1, 0] == 144.0 - 121.0
    reversed_jumps = synthesis.phase_jumps(outputs[::-1])
    assert reversed_jumps[0, 0] == 144.0
    assert reversed_jumps[1, 0] == 1.0 - 484.0


def test_phase_jumps_rejects_garbled():
    with pytest.raises(ValueError):
        synthesis.phase_jumps(np.zeros((3, 10)))
    with pytest.raises(ValueError):
        synthesis.phase_jumps(np.zeros(11))
    bad = np.zeros((2, 11))
    bad[1, 3] = np.nan
    with pytest.raises(ValueError):
        synthesis.phase_jumps(bad)


def test_ook_input_known_answer():
    u = synthesis.ook_input("1011", tail=5)
    bits = u[synthesis.STEP_SAMPLE:synthesis.STEP_SAMPLE + 40].reshape(4, 10)
    assert np.all(u[:synthesis.STEP_SAMPLE] == 0)
    assert list(bits[:, 0]) == [0.2, 0.0, 0.2, 0.2] and np.all(bits == bits[:, :1])
    assert list(u[-5:]) == [0.2] * 5
    assert synthesis.ook_input("10", tail=3)[-1] == 0.0
    for bad in ("", "10a1", "1 0"):
        with pytest.raises(ValueError):
            synthesis.ook_input(bad)


def test_long_pattern_is_fixed():
    assert synthesis.ook_long_pattern() == synthesis.ook_long_pattern()
    assert len(synthesis.ook_long_pattern()) == 32
    assert synthesis.ook_long_pattern(seed=12) != synthesis.ook_long_pattern()


def test_sine_matches_a_direct_run(table):
    frequency = 90e3
    excursion, _ = synthesis.sine_excursion(table, np.array([frequency]))
    # a cosine and a sine of the same amplitude give the phasor of every sample
    k = np.arange(2000)
    turn = 2 * np.pi * frequency / synthesis.SAMPLE_RATE * k
    cos = model.phase_outputs(table, 0.4 * np.cos(turn))
    sin = model.phase_outputs(table, 0.4 * np.sin(turn))
    levels = np.abs(cos + 1j * sin)[1500:]
    jumps = np.abs(synthesis.phase_jumps(cos) + 1j * synthesis.phase_jumps(sin))[1500:]
    assert np.all(np.ptp(levels, axis=0) < 1e-9)
    assert excursion.levels == pytest.approx(levels[-1], rel=1e-6)
    assert excursion.jumps == pytest.approx(jumps[-1], rel=1e-6)


def test_sine_peaks_where_the_states_do(table):
    excursion, (level_hz, jump_hz) = synthesis.sine_excursion(table)
    # x3 to x5 were scaled to 1.5 times the input at their peak, which falls in the passband
    assert excursion.state_levels()[2:] == pytest.approx([0.6, 0.6, 0.6], abs=1e-3)
    assert level_hz[4] == pytest.approx(67.75e3)
    assert jump_hz[8] == pytest.approx(98e3)


def _excursion(name, first, second):
    levels = np.zeros(11)
    levels[0], levels[5] = first, second
    jumps = np.zeros(11)
    jumps[7] = first
    return Excursion(name, levels, jumps)


def test_state_level_takes_the_larger_phase_in_either_order():
    assert _excursion("a", 0.3, 0.5).state_levels()[0] == 0.5
    assert _excursion("b", 0.5, 0.3).state_levels()[0] == 0.5


def test_worst_jumps_in_either_order():
    small, large = _excursion("small", 0.2, 0.0), _excursion("large", 0.7, 0.0)
    for order in ([small, large], [large, small]):
        worst, names = synthesis.worst_jumps(order)
        assert worst[7] == 0.7 and names[7] == "large"


def test_report_lists_every_stimulus_and_phase(found):
    text = synthesis.levels_report(found)
    for name in STATE_LEVELS:
        assert f"\n  {name}" in text
    assert "    p11" in text and "     x5" in text
    assert "  worst" in text
