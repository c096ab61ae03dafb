import math

import numpy as np
import pytest
from scipy import constants

from reeve import captable, model, modelrows, otabench, synthesis

TABLE = "design/reeve_captable.csv"


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


@pytest.fixture(scope="module")
def widths(table):
    return modelrows.switches(table)


def linear_transfer(gain, offset=0.0, span=5e-3, points=11):
    inputs = offset + np.linspace(-span, span, points)
    return model.Parameters(transfer_in_v=inputs, transfer_out_v=gain * (inputs - offset))


def finite_gain_response(table, gain, frequency_hz):
    """Hand model of a constant gain A and no parasitic: an update phase puts out A/(A+1) of its
    state, a dump keeps (A+1)/(A+1+S_i) of its charge on C_i, and phase 11 divides by
    1 + (1 + S_6)/A, S being the row's switched capacitance over its integrating capacitor."""
    a, b, c, d = table.state_space()
    held = gain / (gain + 1)
    kept = np.diag((gain + 1) / (gain + 1 + np.sum(np.abs(a), axis=1) + np.abs(b)))
    step = kept @ (np.eye(5) + held * a)
    divided = 1 + (1 + np.sum(np.abs(c)) + abs(d)) / gain
    z = np.exp(2j * np.pi * np.atleast_1d(frequency_hz) / synthesis.SAMPLE_RATE)
    return np.array([(held * c @ np.linalg.solve(zk * np.eye(5) - step, kept @ b) + d) / divided for zk in z])


# Ideal eleven phases

def test_impulse_matches_state_space(table):
    u = np.zeros(200)
    u[0] = 0.4
    y = model.simulate(table, u)
    reference = model.state_space_output(table, u)
    assert np.max(np.abs(y - reference)) < 1e-12
    # sample 0 carries only the direct path, sample 1 the first state update
    a, b, c, d = table.state_space()
    assert y[0] == pytest.approx(d * 0.4)
    assert y[1] == pytest.approx(c @ b * 0.4)


def test_step_settles_to_unity_dc_gain(table):
    y = model.simulate(table, np.full(3000, 0.2))
    assert y[-1] == pytest.approx(0.2, rel=1e-4)
    assert y[-1] == pytest.approx(0.2 * table.response(0.0)[0].real, rel=1e-9)


@pytest.mark.parametrize("frequency", [20e3, 90e3, 180e3])
def test_sine_gain_matches_table(table, frequency):
    rate = synthesis.SAMPLE_RATE
    k = np.arange(6000)
    u = 0.1 * np.sin(2 * np.pi * frequency / rate * k)
    y = model.simulate(table, u)[3000:]
    basis = np.exp(-2j * np.pi * frequency / rate * k[3000:])
    measured = 2 * np.abs(np.mean(y * basis)) / 0.1
    expected = abs(table.response(frequency)[0])
    assert measured == pytest.approx(expected, rel=2e-3, abs=1e-6)


def test_phase_outputs_follow_the_schedule(table):
    u = np.random.default_rng(5).normal(0, 0.1, 200)
    outputs = model.phase_outputs(table, u)
    assert outputs.shape == (200, 11)
    assert np.array_equal(outputs[:, 10], model.simulate(table, u))
    # phases 1 to 5 integrate x(k), phases 6 to 10 hold it, phase 11 is y(k)
    a, b, c, d = table.state_space()
    states = np.zeros((200, 5))
    for k in range(1, 200):
        states[k] = states[k - 1] + a @ states[k - 1] + b * u[k - 1]
    assert np.max(np.abs(outputs[:, :5] - states)) < 1e-12
    assert np.max(np.abs(outputs[:, 5:10] - states)) < 1e-12
    assert not np.allclose(outputs[:, 0], outputs[:, 1])


def test_effects_off_give_the_figures_of_the_ideal_model(table, widths):
    # phase outputs of sample 10 of the 0.4 V step and two older constant-OTA runs, as the
    # ideal charge-conservation model gave them before the block figures came in
    step = [-0.2725682091422942, -0.15363159060625972, -0.31086743467413974, 0.1503236761271804,
            0.51811433525275, -0.2725682091422942, -0.15363159060625972, -0.31086743467413974,
            0.1503236761271804, 0.51811433525275, 0.3569782201983177]
    off = model.Parameters(settle_residual={}, switch_charge_c={"feedback": 0.0, "top": 0.0, "short": 0.0},
                           noise_input_v2={4: 1e-8}, cap_errors={"C3": 0.0}, slicer_offset_v=0.05)
    for parameters, switches in ((None, None), (off, widths)):
        outputs = model.phase_outputs(table, synthesis.step_input(), parameters, switches)
        assert outputs[10] == pytest.approx(step, rel=1e-15, abs=0)
    assert model.simulate(table, np.full(3000, 0.2), gain=1e3, parasitic_f=0.3e-12)[-1] \
        == pytest.approx(0.19820754584788186, rel=1e-15)
    assert model.simulate(table, np.full(3000, 0.2), gain=2e3, parasitic_f=0.33e-12, offset=1e-3)[-1] \
        == pytest.approx(0.19906382808683484, rel=1e-15)


def test_linear_map_is_the_table_state_space(table):
    linear = model.linear_map(table)
    frequencies = np.array([0.0, 20e3, 90e3, 180e3])
    assert np.allclose(linear.response(frequencies)[:, 10], table.response(frequencies), rtol=1e-10, atol=1e-13)
    a, _, _, _ = table.state_space()
    assert np.allclose(np.sort_complex(linear.poles()), np.sort_complex(np.linalg.eigvals(np.eye(5) + a)),
                       rtol=1e-10)
    u = np.random.default_rng(8).normal(0, 0.1, 300)
    impulse = linear.impulse(300)[:, 0]
    assert np.allclose(np.convolve(u, impulse)[:300], model.simulate(table, u), atol=1e-12)


# Finite gain and offset

def test_constant_gain_gives_the_hand_dc_gain(table):
    gain = 1e3
    expected = finite_gain_response(table, gain, 0.0)[0].real
    assert 1 - expected > 5e-3
    for y in (model.simulate(table, np.full(3000, 0.2), linear_transfer(gain)),
              model.simulate(table, np.full(3000, 0.2), gain=gain)):
        assert y[-1] == pytest.approx(0.2 * expected, rel=1e-9)
    linear = model.linear_map(table, linear_transfer(gain))
    frequencies = np.array([20e3, 90e3])
    assert np.allclose(linear.response(frequencies)[:, 10], finite_gain_response(table, gain, frequencies),
                       rtol=1e-10)


def test_gain_is_the_slope_where_the_transfer_crosses_zero(table):
    inputs = np.array([-4e-3, -1e-3, 0.5e-3, 3e-3])
    outputs = np.array([-1.0, -0.7, 0.5, 0.8])
    parameters = model.Parameters(transfer_in_v=inputs, transfer_out_v=outputs)
    linear = model.linear_map(table, parameters, disturbances=False)
    assert linear.response(0.0)[0, 10].real == pytest.approx(finite_gain_response(table, 800.0, 0.0)[0].real,
                                                            rel=1e-10)


def test_offset_gives_the_offset_gain_of_the_table(table):
    a, b, c, d = table.state_space()
    offset_gain = synthesis.offset_gain(synthesis.StateSpace(a, b, c, d))
    assert offset_gain == pytest.approx(0.013, abs=2e-3)
    for offset in (2e-3, -1e-3):
        # the offset gain is a small difference of large terms, so the gain must be far higher than 1 / 1e-5
        y = model.simulate(table, np.zeros(4000), linear_transfer(1e9, offset, span=1e-7))[-1]
        assert y == pytest.approx(-offset_gain * offset, rel=1e-5)
        assert y == pytest.approx(model.simulate(table, np.zeros(4000), gain=1e9, offset=offset)[-1], rel=1e-5)


def test_offset_gain_matches_synthesis(table):
    a, b, c, d = table.state_space()
    expected = synthesis.offset_gain(synthesis.StateSpace(a, b, c, d))
    y = model.simulate(table, np.zeros(4000), offset=2e-3)
    assert abs(y[-1]) == pytest.approx(expected * 2e-3, rel=1e-3, abs=1e-9)


def test_transfer_is_never_extrapolated(table):
    narrow = linear_transfer(1e3, span=0.2e-3)
    with pytest.raises(ValueError, match="measured transfer"):
        model.simulate(table, np.full(50, 0.4), narrow)
    # within its range the same transfer runs
    model.simulate(table, np.full(50, 0.02), narrow)
    flat = model.Parameters(transfer_in_v=[-1e-3, 1e-3], transfer_out_v=[0.1, 0.2])
    with pytest.raises(ValueError):
        model.simulate(table, np.zeros(3), flat)


# Switch charge

def test_feedback_switch_charge_gives_its_output_offset(table, widths):
    charge = 2e-15
    a, _, c, _ = table.state_space()
    shift = np.array([charge * widths.feedback[i] / table.integrating(i + 1).value() for i in range(5)])
    expected = -2 * c @ np.linalg.solve(a, shift)
    parameters = model.Parameters(switch_charge_c={"feedback": charge})
    y = model.simulate(table, np.zeros(3000), parameters, widths)
    assert y[-1] == pytest.approx(expected, rel=1e-6)
    assert abs(expected) > 1e-5


def test_top_plate_switch_charge_gives_its_output_offset(table, widths):
    charge = -1e-15
    a, _, c, _ = table.state_space()
    units = {dump: sum(n for (group, _), n in widths.top.items() if group == dump) for dump in (1, 2, 3, 4, 5, 11)}
    shift = np.array([charge * units[i + 1] / table.integrating(i + 1).value() for i in range(5)])
    expected = -c @ np.linalg.solve(a, shift) + charge * units[11] / table.integrating(6).value()
    parameters = model.Parameters(switch_charge_c={"top": charge})
    y = model.simulate(table, np.zeros(3000), parameters, widths)
    assert y[-1] == pytest.approx(expected, rel=1e-6)


def test_short_switch_charge_moves_every_output_sample(table, widths):
    parameters = model.Parameters(switch_charge_c={"short": 3e-15})
    y = model.simulate(table, np.zeros(20), parameters, widths)
    assert np.allclose(y, 3e-15 / table.integrating(6).value(), rtol=1e-12)
    assert np.all(y > 0)


def test_switch_widths_are_the_netlist_ones(widths):
    # C6 is the only integrating capacitor with two units on its summing side
    assert widths.feedback == (1, 1, 1, 1, 1, 2)
    assert widths.top[(5, 10)] == 5
    assert set(widths.top) == {(1, s) for s in range(6, 11)} | {(i, s) for i in range(2, 6) for s in range(6, 11)} \
        | {(11, 6), (11, 10)}


# Capacitors

def test_error_on_c6_scales_the_output(table):
    parameters = model.Parameters(cap_errors={"C6": 0.01})
    y = model.simulate(table, np.full(3000, 0.2), parameters)[-1]
    assert y == pytest.approx(model.simulate(table, np.full(3000, 0.2))[-1] / 1.01, rel=1e-12)


def test_error_on_one_capacitor_moves_the_poles(table):
    parameters = model.Parameters(cap_errors={"Ca11": 0.02})
    a, _, _, _ = table.state_space()
    a[0, 0] *= 1.02
    expected = np.linalg.eigvals(np.eye(5) + a)
    found = model.linear_map(table, parameters, disturbances=False).poles()
    assert np.allclose(np.sort_complex(found), np.sort_complex(expected), rtol=1e-10)
    assert not np.allclose(np.sort_complex(found), np.sort_complex(model.linear_map(table).poles()), rtol=1e-4)


def test_corner_capacitors_follow_the_table(table):
    parameters = model.Parameters(ca=captable.MIM_CA_NOM * 1.1, dw=0.245)
    frequencies = np.array([90e3, 180e3])
    found = model.linear_map(table, parameters, disturbances=False).response(frequencies)[:, 10]
    assert np.allclose(found, table.response(frequencies, ca=parameters.ca, dw=parameters.dw), rtol=1e-10)


def test_mismatch_draws_have_the_kit_sigma(table):
    rng = np.random.default_rng(4)
    draws = [model.draw_cap_errors(table, rng) for _ in range(3000)]
    unit = 4.7e-3 / (5.0 + 0.15)
    # C6 is 59 whole units, Ca15 one fraction of 4.225 um by 4.22 um
    assert np.std([d["C6"] for d in draws]) == pytest.approx(unit / math.sqrt(59), rel=0.06)
    assert np.std([d["Ca15"] for d in draws]) == pytest.approx(4.7e-3 / math.sqrt(4.375 * 4.37), rel=0.06)
    assert abs(np.mean([d["C6"] for d in draws])) < 1e-5
    scaled = model.draw_cap_errors(table, np.random.default_rng(4), sigma_scale=10.0)
    assert scaled["C1"] == pytest.approx(10 * model.draw_cap_errors(table, np.random.default_rng(4))["C1"])


# Settling

def test_residual_rule_over_the_update_loads(table):
    heavy, light = otabench.heaviest_update_phase(table), otabench.lightest_update_phase(table)
    for phase in model.UPDATE_PHASES:
        assert model.update_load_f(table, phase) == otabench.update_load_f(table, phase)
    for values in ((0.02, -0.03), (-0.03, 0.02), (0.03, -0.02)):
        residuals = model.phase_residuals(table, {heavy: values[0], light: values[1]})
        low, high = model.update_load_f(table, light), model.update_load_f(table, heavy)
        for phase in model.UPDATE_PHASES:
            share = (model.update_load_f(table, phase) - low) / (high - low)
            assert residuals[phase - 1] == pytest.approx(values[1] + share * (values[0] - values[1]))
        worst = max(values, key=abs)
        assert list(residuals[[0, 1, 2, 3, 4, 10]]) == [worst] * 6
    assert np.array_equal(model.phase_residuals(table, {}), np.zeros(11))


@pytest.mark.parametrize("residual", [0.01, -0.02])
def test_residual_leaves_part_of_each_jump(table, residual):
    heavy = otabench.heaviest_update_phase(table)
    parameters = model.Parameters(settle_residual={heavy: residual})
    outputs = model.phase_outputs(table, np.full(5, 0.2), parameters)
    a, b, c, d = table.state_space()
    # sample 0 jumps from zero to d u in phase 11, then C1 from y[0] to b_1 u in phase 1
    assert outputs[0, 10] == pytest.approx((1 - residual) * d * 0.2, rel=1e-12)
    assert outputs[1, 0] == pytest.approx(b[0] * 0.2 + residual * (outputs[0, 10] - b[0] * 0.2), rel=1e-12)
    ideal = model.phase_outputs(table, np.full(5, 0.2))
    assert np.sign(ideal[1, 0] - outputs[1, 0]) == np.sign(residual * (ideal[1, 0] - outputs[0, 10]))


# Summing node

def test_parasitic_is_harmless_with_ideal_gain(table):
    u = np.random.default_rng(3).normal(0, 0.1, 300)
    assert np.allclose(model.simulate(table, u, model.Parameters(summing_f=0.3e-12)), model.simulate(table, u),
                       atol=1e-12)


def test_parasitic_with_a_transfer_agrees_with_the_constant_gain(table):
    u = np.random.default_rng(6).normal(0, 0.1, 400)
    parameters = linear_transfer(1e3)
    parameters.summing_f = 0.3e-12
    assert np.allclose(model.simulate(table, u, parameters), model.simulate(table, u, gain=1e3, parasitic_f=0.3e-12),
                       rtol=1e-10, atol=1e-13)
    low = model.simulate(table, np.full(3000, 0.2), parameters)[-1]
    assert 0.17 < low < model.simulate(table, np.full(3000, 0.2), linear_transfer(1e3))[-1] < 0.1999


# Noise

def test_ktc_of_one_capacitor(table):
    parameters = model.Parameters(temperature_c=85.0)
    terms = model.noise_terms(table, parameters)
    kt = constants.Boltzmann * (273.15 + 85.0)
    c6 = table.integrating(6).value()
    assert terms[("clear",)] == pytest.approx(2 * kt / c6, rel=1e-9)
    # Cd alone on its plate, sampled from u in phase 6 and dumped straight into C6
    cd = table.by_name["Cd"].value()
    assert terms[("sampling", 11, 6)] == pytest.approx(2 * kt * cd / c6 ** 2, rel=1e-9)
    cold = model.noise_terms(table, model.Parameters(temperature_c=-20.0))
    assert cold[("clear",)] == pytest.approx(terms[("clear",)] * 253.15 / 358.15, rel=1e-12)


def test_ktc_total_is_the_synthesis_figure(table):
    parameters = model.Parameters(temperature_c=85.0)
    realization = synthesis.StateSpace(*table.state_space())
    integrating = np.array([table.integrating(i).value() for i in range(1, 6)])
    _, total = synthesis.noise_of(realization, integrating, table.integrating(6).value())
    assert math.sqrt(model.output_noise_v2(table, parameters)) == pytest.approx(total, rel=1e-4)


def test_ota_noise_of_phase_11_reaches_y_through_its_noise_gain(table):
    quiet = model.output_noise_v2(table)
    parameters = model.Parameters(noise_input_v2={11: 1e-8})
    on_node = table.by_name["Cc5"].value() + table.by_name["Cd"].value()
    gain = 1 + on_node / table.integrating(6).value()
    assert model.output_noise_v2(table, parameters) - quiet == pytest.approx(gain ** 2 * 1e-8, rel=1e-9)
    # noise in a dump phase moves the states and so reaches y later too
    assert model.noise_terms(table, model.Parameters(noise_input_v2={1: 1e-8}))[("ota", 1)] > 0


# Garbled input

def test_rejects_garbled_input(table):
    with pytest.raises(ValueError):
        model.simulate(table, [0.1, math.nan])
    with pytest.raises(ValueError):
        model.simulate(table, np.zeros((3, 3)))
    with pytest.raises(ValueError):
        model.simulate(table, np.zeros(3), gain=-1.0)


@pytest.mark.parametrize("garbled", [
    dict(transfer_in_v=[-1e-3, 1e-3, 0.5e-3], transfer_out_v=[-1.0, 0.0, 1.0]),
    dict(transfer_in_v=[-1e-3, 0.0, 1e-3], transfer_out_v=[-1.0, 0.5, 0.4]),
    dict(transfer_in_v=[-1e-3, 0.0, 1e-3], transfer_out_v=[-1.0, 1.0]),
    dict(transfer_in_v=[-1e-3, 0.0, 1e-3], transfer_out_v=[-1.0, math.nan, 1.0]),
    dict(transfer_in_v=[-1e-3, 1e-3]),
    dict(settle_residual={3: 0.01}),
    dict(settle_residual={8: 1.5}),
    dict(switch_charge_c={"gate": 1e-15}),
    dict(summing_f=math.nan),
    dict(noise_input_v2={12: 1e-9}),
    dict(noise_input_v2={2: -1e-9}),
    dict(temperature_c=-300.0),
    dict(cap_errors={"C9": 0.01}),
    dict(cap_errors={"C1": math.inf}),
    dict(slicer_offset_v=math.nan),
])
def test_rejects_garbled_parameters(table, garbled):
    with pytest.raises(ValueError):
        model.simulate(table, np.zeros(3), model.Parameters(**garbled))


def test_switch_charge_needs_the_widths(table, widths):
    parameters = model.Parameters(switch_charge_c={"top": 1e-15})
    with pytest.raises(ValueError, match="switch widths"):
        model.simulate(table, np.zeros(3), parameters)
    with pytest.raises(ValueError, match="switch widths"):
        model.simulate(table, np.zeros(3), parameters, model.Switches(widths.feedback[:5], widths.top))


def test_older_keywords_do_not_mix_with_a_transfer(table):
    with pytest.raises(ValueError):
        model.simulate(table, np.zeros(3), linear_transfer(1e3), gain=1e3)
    with pytest.raises(ValueError):
        model.simulate(table, np.zeros(3), model.Parameters(summing_f=0.1e-12), parasitic_f=0.2e-12)


def test_top_plate_charge_per_volt_acts_as_a_smaller_capacitor(table, widths):
    # Ca12 sits alone on its top plate, so k n less of its charge per volt is k n / C less capacitor.
    key = (1, 7)
    cap = table.by_name["Ca12"]
    assert [table.coefficients()[m].name for m in model._Network(table, model.Parameters()).plate_members[
        model._Network(table, model.Parameters()).plates.index(key)]] == ["Ca12"]
    units = {plate: 0 for plate in widths.top}
    units[key] = 2
    only = model.Switches(widths.feedback, units)
    slope = 50e-15
    u = np.sin(2 * np.pi * np.arange(200) * 20e3 / 500e3) * 0.4
    charged = model.simulate(table, u, model.Parameters(switch_charge_per_v={"top": slope}), only)
    smaller = model.simulate(table, u, model.Parameters(cap_errors={"Ca12": -2 * slope / cap.value()}))
    assert np.max(np.abs(charged - smaller)) < 1e-12
    assert np.max(np.abs(charged - model.simulate(table, u))) > 1e-3
    linear = model.linear_map(table, model.Parameters(switch_charge_per_v={"top": slope}), switches=only)
    reference = model.linear_map(table, model.Parameters(cap_errors={"Ca12": -2 * slope / cap.value()}))
    assert np.allclose(linear.response([20e3, 90e3]), reference.response([20e3, 90e3]), atol=1e-12)


def test_top_plate_charge_per_volt_needs_widths_and_the_top_class(table):
    with pytest.raises(ValueError):
        model.simulate(table, np.zeros(3), model.Parameters(switch_charge_per_v={"top": 1e-16}))
    with pytest.raises(ValueError):
        model.check(table, model.Parameters(switch_charge_per_v={"feedback": 1e-16}))
    with pytest.raises(ValueError):
        model.check(table, model.Parameters(switch_charge_per_v={"top": math.nan}))
