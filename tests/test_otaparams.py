import math
import re
from pathlib import Path

import numpy as np
import pytest

from reeve import blockbench, captable, netlist, otabench, otaparams
from reeve.measure import MeasurementError

TABLE = "design/reeve_captable.csv"


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


def fields_of(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def units_on(text, node):
    return sum(netlist.tgate_units(fields) for fields in fields_of(text)
               if fields[0].startswith("x") and node in fields[1:3])


# Transfer deck

def test_transfer_deck_holds_one_open_loop_copy(table):
    text = otaparams.transfer_deck(table, -0.1, 0.1, 400, np.linspace(-0.1, 0.1, 5))
    assert "xtf_ota tf_sump tf_sumn tf_outp tf_outn tf_cmc tf_vbn tf_vbcn tf_vbp tf_vbcp vdd 0 reeve_ota" in text
    assert "xtf_cmfb tf_outp tf_outn tf_cmfb tf_vcm tf_vbn off off_b on on_b vdd 0 reeve_cmfb" in text
    assert "etf_inp tf_sump vcmsrc vin 0 0.5" in text and "etf_inn tf_sumn vcmsrc vin 0 -0.5" in text
    assert "rtf_cmdc tf_cmdc tf_cmfb 1e9" in text and "vtf_cmlink tf_cmfb tf_cmc 0" in text
    # open loop: nothing but the bench sources and the filter's idle switches touch the gates
    summing, output = otabench.filter_units(table)
    assert units_on(text, "tf_sump") == summing and units_on(text, "tf_outp") == output
    assert not any(fields[0].startswith("r") and "tf_sump" in fields[1:3] for fields in fields_of(text))
    assert len(re.findall(r"^xtf_ota ", text, re.M)) == 1
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert ".option reltol=1e-6 abstol=1e-15 vntol=1e-9" in text


def test_transfer_deck_sweeps_the_range_asked(table):
    text = otaparams.transfer_deck(table, -0.0025, 0.0015, 2000, np.linspace(-0.0015, 0.0005, 5))
    assert "vin vin 0 dc 0 pwl(0 -0.0025 2000 0.0015)" in text
    assert "tran 1 2000 0 1" in text
    assert "dc vin -0.0015 0.0005 0.0005" in text
    assert "wrdata sweep.txt vi vo" in text and "wrdata check.txt vi vo" in text


def test_transfer_deck_rejects_bad_sweeps(table):
    with pytest.raises(ValueError):
        otaparams.transfer_deck(table, 0.1, -0.1, 400, [-0.05, 0.05])
    with pytest.raises(ValueError):
        otaparams.transfer_deck(table, -0.1, 0.1, 400, [-0.2, 0.0])
    with pytest.raises(ValueError):
        otaparams.transfer_deck(table, -0.1, 0.1, 400, [0.05, -0.05])


# Transfer figures on a made-up transfer

GAIN = 3000.0
SATURATION_V = 1.5


def made_up(offset_v, gain=GAIN, points=10001):
    input_v = np.linspace(offset_v - 5e-3, offset_v + 5e-3, points)
    return input_v, SATURATION_V * np.tanh(gain * (input_v - offset_v) / SATURATION_V)


@pytest.mark.parametrize("offset_v", [1.5e-3, -2.2e-3])
def test_transfer_figures_known_answers(offset_v, capsys):
    found = otaparams.transfer_figures(*made_up(offset_v))
    assert found["offset_v"] == pytest.approx(offset_v, abs=1e-9)
    for level, gain_db in found["gain_db"].items():
        assert gain_db == pytest.approx(20 * math.log10(GAIN * (1 - (level / SATURATION_V) ** 2)), abs=0.01)
    edge = SATURATION_V * math.sqrt(1 - 1000 / GAIN)
    assert found["range_v"] == pytest.approx((-edge, edge), abs=2e-3)
    assert "gain at +0.66 V = 67.67 dB" in capsys.readouterr().out


def test_transfer_figures_see_a_halved_gain():
    found = otaparams.transfer_figures(*made_up(0.0, gain=GAIN / 2))
    assert found["gain_db"][0.0] == pytest.approx(20 * math.log10(GAIN) - 6.02, abs=0.01)


def test_falling_or_garbled_transfer_fails():
    input_v, output_v = made_up(0.0)
    with pytest.raises(MeasurementError):
        otaparams.transfer_figures(input_v, -output_v)
    dented = output_v.copy()
    dented[6000] = dented[5998]
    with pytest.raises(MeasurementError):
        otaparams.check_monotonic(input_v, dented)
    with pytest.raises(MeasurementError):
        otaparams.check_monotonic(input_v[::-1], output_v)
    with pytest.raises(MeasurementError):
        otaparams.check_monotonic(input_v, np.where(input_v > 0, np.nan, output_v))
    with pytest.raises(MeasurementError):
        otaparams.check_monotonic(input_v[:2], output_v[:2])


def test_transfer_that_never_crosses_zero_fails():
    input_v, output_v = made_up(0.0)
    with pytest.raises(MeasurementError):
        otaparams.zero_crossing(input_v, output_v + 2.0)


def test_range_needs_both_saturations_beyond_0_8_v():
    otaparams.check_range(*made_up(0.0))
    input_v, output_v = made_up(0.0)
    with pytest.raises(MeasurementError):
        otaparams.check_range(input_v[4000:], output_v[4000:])
    with pytest.raises(MeasurementError):
        otaparams.check_range(input_v[:6000], output_v[:6000])
    with pytest.raises(MeasurementError):
        otaparams.check_range(input_v, 0.5 * output_v)


def test_merge_keeps_the_fine_sweep_and_the_coarse_tails():
    coarse_in = np.linspace(-0.1, 0.1, 401)
    fine_in = np.linspace(-2.1e-3, 1.9e-3, 2001)
    merged_in, merged_out = otaparams.merge_sweeps((coarse_in, np.tanh(coarse_in * 100)),
                                                   (fine_in, np.tanh(fine_in * 100)))
    assert np.all(np.diff(merged_in) > 0)
    assert np.sum((merged_in >= fine_in[0]) & (merged_in <= fine_in[-1])) == 2001
    assert merged_in[0] == -0.1 and merged_in[-1] == 0.1
    # the coarse point at +2.0 mV lies within half a coarse step of the fine sweep's end
    assert len(merged_in) == 2001 + 2 * 196
    assert not np.any(np.isclose(merged_in, 2e-3, rtol=0, atol=1e-9))
    assert merged_out == pytest.approx(np.tanh(merged_in * 100))


def test_dc_points_on_and_off_the_sweep():
    sweep = made_up(0.0)
    check_in = np.array([-2e-3, 0.0, 1e-4])
    check_out = SATURATION_V * np.tanh(GAIN * check_in / SATURATION_V)
    assert otaparams.check_dc_points(sweep, (check_in, check_out)) < 1
    # 1 uV off at the input where the gain is 3000
    with pytest.raises(MeasurementError):
        otaparams.check_dc_points(sweep, (check_in, check_out + np.array([0.0, 3e-3, 0.0])))
    # 20 uV off at the output in saturation
    with pytest.raises(MeasurementError):
        otaparams.check_dc_points(sweep, (check_in, check_out + np.array([20e-6, 0.0, 0.0])))
    with pytest.raises(MeasurementError):
        otaparams.check_dc_points(sweep, (np.array([0.1]), np.array([1.5])))


def write_sweep(path, input_v, output_v):
    np.savetxt(path, np.column_stack((input_v, input_v, input_v, output_v)))


def test_read_sweep_sorts_and_drops_repeats(tmp_path):
    write_sweep(tmp_path / "s.txt", np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 3.0, 3.0, 4.0]))
    input_v, output_v = otaparams.read_sweep(tmp_path / "s.txt")
    assert list(input_v) == [0.0, 1.0, 2.0] and list(output_v) == [0.0, 3.0, 4.0]


def test_read_sweep_garbled_or_missing_fails(tmp_path):
    (tmp_path / "bad.txt").write_text("0 0 0 1\n1 x 1 2\n")
    with pytest.raises(MeasurementError):
        otaparams.read_sweep(tmp_path / "bad.txt")
    with pytest.raises(MeasurementError):
        otaparams.read_sweep(tmp_path / "none.txt")
    np.savetxt(tmp_path / "short.txt", np.zeros((5, 2)))
    with pytest.raises(MeasurementError):
        otaparams.read_sweep(tmp_path / "short.txt")


# Settling deck

def test_settle_case_takes_the_real_jump(table):
    levels = otabench.real_levels(table)
    assert otaparams.settle_case(table, 8, levels) == otabench.settle_cases(table)[0]
    case = otaparams.settle_case(table, 6, levels)
    assert (case.start_v, case.end_v) == pytest.approx((levels[0][5], levels[1][5]), abs=5e-4)
    with pytest.raises(ValueError):
        otaparams.settle_case(table, 5, levels)


def test_settling_deck_runs_the_phases_asked(table):
    levels = otabench.real_levels(table)
    cases = [otaparams.settle_case(table, phase, levels) for phase in (6, 8)]
    text = otaparams.settling_deck(table, cases)
    for case in cases:
        p = f"p{case.phase}"
        assert f"x{p}_ota {p}_sump {p}_sumn {p}_outp {p}_outn {p}_cmc" in text
        held = table.integrating(case.phase - 5).name
        assert f"* {p}: {held}, " in text and f"in feedback in phase {case.phase}, loaded with {case.end_v:g} V" in text
        for cap in otabench.update_phase_caps(table, case.phase):
            assert f"* {p}: {cap.name}, " in text
        assert f"wrdata settle_{p}.txt vd_{p} upd_{p}" in text
        assert f"xiupd2_{p} upd_{p}_b 0 0 vdd vdd upd_{p} sky130_fd_sc_hd__inv_4" in text
    assert "xp7_ota" not in text and "xp9_ota" not in text
    assert f"tran 0.1n {otabench.EDGE_NS + otabench.UPDATE_NS:.4f}n 0 1n" in text
    assert ".option reltol=1e-5" in text


# Residual of a known waveform

VDD = 1.8
EDGE_S = (otabench.EDGE_NS + 1.5) * 1e-9
WINDOW_S = (otabench.PERIOD_NS - otaparams.SEQUENCER_GAP_NS) * 1e-9


def waveform(start_v, final_v, tau_s, overshoot=1.0):
    time = np.arange(0, (otabench.EDGE_NS + otabench.UPDATE_NS) * 1e-9, 0.05e-9)
    update = np.clip((time - (otabench.EDGE_NS + 1) * 1e-9) / 1e-9, 0, 1) * VDD
    after = time >= EDGE_S
    output = np.full(time.shape, start_v)
    output[after] = final_v + overshoot * (start_v - final_v) * np.exp(-(time[after] - EDGE_S) / tau_s)
    return time, output, update


@pytest.mark.parametrize("start_v, final_v", [(-0.361, 0.347), (0.486, -0.482)])
def test_residual_of_an_exponential(start_v, final_v):
    left, settle_s = otaparams.residual(*waveform(start_v, final_v, 20e-9), VDD)
    assert left == pytest.approx(math.exp(-WINDOW_S / 20e-9), rel=1e-3)
    assert settle_s == pytest.approx(20e-9 * math.log(1e3), abs=0.1e-9)


def test_residual_of_an_overshoot_is_negative():
    left, _ = otaparams.residual(*waveform(-0.3, 0.3, 30e-9, overshoot=-0.5), VDD)
    assert left == pytest.approx(-0.5 * math.exp(-WINDOW_S / 30e-9), rel=1e-3)


def test_residual_window_ends_a_gap_before_the_period():
    # a slower settling leaves more, and the window is one period less 4 ns from the 50% point
    fast, _ = otaparams.residual(*waveform(0.0, 0.5, 20e-9), VDD)
    slow, _ = otaparams.residual(*waveform(0.0, 0.5, 40e-9), VDD)
    assert slow > fast
    assert math.log(slow) * 40e-9 == pytest.approx(-WINDOW_S, rel=1e-3)


def test_residual_missing_or_garbled_record_fails():
    time, output, update = waveform(-0.3, 0.3, 20e-9)
    with pytest.raises(MeasurementError):
        otaparams.residual(time, output, np.zeros_like(update), VDD)
    twice = update.copy()
    twice[(time > 2.0e-6) & (time < 2.1e-6)] = 0
    with pytest.raises(MeasurementError):
        otaparams.residual(time, output, twice, VDD)
    with pytest.raises(MeasurementError):
        otaparams.residual(time[time < 2e-6], output[time < 2e-6], update[time < 2e-6], VDD)
    with pytest.raises(MeasurementError):
        otaparams.residual(time, np.where(time > 2e-6, np.nan, output), update, VDD)
    with pytest.raises(MeasurementError):
        otaparams.residual(time, np.full(time.shape, 0.1), update, VDD)
    with pytest.raises(MeasurementError):
        otaparams.residual(time, output[:-1], update, VDD)


# Summing-node capacitance

def test_summing_units_on_in_each_phase(table):
    on = otaparams.summing_units_on(table)
    groups = netlist.dump_groups(table)
    for phase in range(6, 11):
        assert on[phase] == netlist.switch_counts(table.integrating(phase - 5).value()).summing
    for phase in range(1, 6):
        assert on[phase] == (netlist.switch_counts(table.integrating(phase).value()).summing
                             + netlist.dump_counts(groups[phase]).group)
    assert on[11] == netlist.switch_counts(table.integrating(6).value()).summing + netlist.dump_counts(groups[11]).group
    with pytest.raises(ValueError):
        otaparams.summing_lines(12)


def test_capacitance_deck_copies(table):
    text = otaparams.capacitance_deck(table, [1, 4])
    summing, _ = otabench.filter_units(table)
    for units in (1, 4):
        for kind in ("cs", "sw"):
            p = f"{kind}{units}"
            assert units_on(text, f"{p}_sump") == summing
            assert f"xs{p}_phasep {p}_sump {p}_farp on on_b vdd 0 {netlist.tgate(units)}" in text
            assert f"xs{p}_idlesump {p}_sump {p}_vcm off off_b vdd 0 reeve_tgate units={summing - units}" in text
            assert f"v{p}_acp {p}_aidp {p}_sump dc 0 ac 0.5" in text
            assert f"v{p}_acn {p}_aidn {p}_sumn dc 0 ac -0.5" in text
            assert f"cw{p}_sump {p}_sump 0 {summing * netlist.WIRE_PER_CONNECTION_F * 1e15:g}f" in text
        assert f"xcs{units}_ota cs{units}_sump cs{units}_sumn cs{units}_outp" in text
        assert f"rcs{units}_dcn cs{units}_outn cs{units}_aidp 1e9" in text
        assert f"xsw{units}_ota vcmsrc vcmsrc sw{units}_outp" in text
    assert "ac lin 1 1e+06 1e+06" in text
    for name in otaparams.capacitance_names(otaparams.capacitance_prefixes([1, 4])):
        assert f'echo "{name} = $&{name}"' in text


def node_figures(prefix, capacitance_f, conductance_s=0.0, mutual_f=0.0, frequency_hz=1e6):
    """Figures of a pair of nodes of known capacitance, driven a little away from opposition."""
    omega = 2 * math.pi * frequency_hz
    self_y = conductance_s + 1j * omega * (capacitance_f + mutual_f)
    voltage = {"p": 2e-4 * (1 + 0.3j), "n": -1.9e-4 * (1 + 0.25j)}
    current = {"p": self_y * voltage["p"] - 1j * omega * mutual_f * voltage["n"],
               "n": self_y * voltage["n"] - 1j * omega * mutual_f * voltage["p"]}
    found = {}
    for side in "pn":
        found.update({f"ire_{prefix}{side}": current[side].real, f"iim_{prefix}{side}": current[side].imag,
                      f"vre_{prefix}{side}": voltage[side].real, f"vim_{prefix}{side}": voltage[side].imag})
    return found


def test_capacitance_from_a_known_current():
    figures = node_figures("cs1", 1.6e-12, conductance_s=1e-7)
    figures.update(node_figures("sw1", 0.35e-12, mutual_f=0.2e-12))
    found = otaparams.capacitances(figures, ["cs1", "sw1"])
    # the mutual capacitance to the other node adds to the differential capacitance per side
    assert found == pytest.approx({"cs1": 1.6e-12, "sw1": 0.55e-12}, rel=1e-9)


def test_capacitance_garbled_or_missing_fails():
    figures = node_figures("cs1", 1e-12)
    with pytest.raises(MeasurementError):
        otaparams.capacitances({k: v for k, v in figures.items() if k != "vim_cs1n"}, ["cs1"])
    with pytest.raises(MeasurementError):
        otaparams.capacitances(node_figures("cs1", -1e-12), ["cs1"])
    with pytest.raises(MeasurementError):
        otaparams.capacitances(node_figures("cs1", 1e-12, conductance_s=1e-4), ["cs1"])
    with pytest.raises(MeasurementError):
        otaparams.differential_capacitance(1e-9j, -1e-9j, 0j, 0j, 1e6)
    with pytest.raises(MeasurementError):
        otaparams.differential_capacitance(complex(math.nan, 0), 0j, 1e-3, -1e-3, 1e6)


def test_largest_phase_in_either_order():
    assert otaparams.largest_by_phase({6: 1.6e-12, 2: 1.8e-12}) == (2, 1.8e-12)
    assert otaparams.largest_by_phase({2: 1.8e-12, 6: 1.6e-12}) == (2, 1.8e-12)
    assert otaparams.largest_by_phase({6: 1.9e-12, 2: 1.8e-12}) == (6, 1.9e-12)
    with pytest.raises(MeasurementError):
        otaparams.largest_by_phase({})


# Runs that cannot start

def missing_corner(tmp_path):
    return blockbench.Corner("tt", "tt", 1.8, 27.0, "typ", "", Path(tmp_path / "none.spice"),
                             Path(tmp_path / "none.spice"), tmp_path)


@pytest.mark.parametrize("measure", [otaparams.transfer, otaparams.settling, otaparams.summing_capacitance])
def test_a_corner_without_its_files_fails(measure, table, tmp_path):
    with pytest.raises(MeasurementError):
        measure(missing_corner(tmp_path), table)


def test_chord_error_bounds_the_interpolation_of_a_bend():
    # a parabola a x^2 on a grid of h lies a h^2 / 4 from its chord at a midpoint
    a, h = 3.0, 0.01
    x = np.arange(-10, 11) * h
    y = a * x ** 2
    at = np.array([0.5 * h, 4.5 * h, -3.5 * h])
    found = otaparams.chord_error(x, y, at)
    missed = np.abs(np.interp(at, x, y) - a * at ** 2)
    assert np.allclose(missed, a * h ** 2 / 4)
    assert np.all(found >= missed) and np.all(found <= 8 * missed)
    assert np.allclose(otaparams.chord_error(x, 2 * x + 1, at), 0.0)


def test_dc_point_off_a_bend_by_more_than_its_chord_fails():
    x = np.linspace(-1e-3, 1e-3, 201)
    y = np.tanh(x * 2000.0)
    points = (np.array([0.25e-3]), np.array([np.tanh(0.5)]))
    otaparams.check_dc_points((x, y), points)
    with pytest.raises(MeasurementError):
        otaparams.check_dc_points((x, y), (points[0], points[1] + 2e-3))
