import numpy as np
import pytest

from reeve import gaps
from reeve.measure import MeasurementError

VDD = 1.8
STEP = 10e-12
RAMP = 0.2e-9
TIME = np.arange(0, 200e-9 + STEP / 2, STEP)


def idle():
    """Every line low and every complement high."""
    waves = {}
    for name in gaps.EARLY_LINES + gaps.LATE_LINES:
        waves[name] = np.zeros_like(TIME)
        waves[name + "_b"] = np.full_like(TIME, VDD)
    return waves


def turn_off(waves, name, line_at, complement_at):
    """A line that was on falls and its complement rises, each through vdd/2 at the given instant."""
    waves[name] = VDD - VDD * np.clip((TIME - line_at) / RAMP + 0.5, 0, 1)
    waves[name + "_b"] = VDD * np.clip((TIME - complement_at) / RAMP + 0.5, 0, 1)


def turn_on(waves, name, line_at, complement_at):
    waves[name] = VDD * np.clip((TIME - line_at) / RAMP + 0.5, 0, 1)
    waves[name + "_b"] = VDD - VDD * np.clip((TIME - complement_at) / RAMP + 0.5, 0, 1)


def boundary_p1_p2(shift=0.0):
    """p1 to p2 at 10 ns: early lines off by 11.5 ns, late off by 13 ns, p2 on from 15 ns."""
    waves = idle()
    turn_off(waves, "fb1e", 11.0e-9 + shift, 11.4e-9 + shift)
    turn_off(waves, "dmp1e", 11.1e-9 + shift, 11.5e-9 + shift)
    turn_off(waves, "fb1", 12.0e-9 + shift, 12.5e-9 + shift)
    turn_off(waves, "dmp1", 12.2e-9 + shift, 13.0e-9 + shift)
    turn_on(waves, "fb2e", 15.0e-9 + shift, 15.4e-9 + shift)
    turn_on(waves, "dmp2e", 15.1e-9 + shift, 15.6e-9 + shift)
    turn_on(waves, "fb2", 15.2e-9 + shift, 15.8e-9 + shift)
    turn_on(waves, "dmp2", 15.3e-9 + shift, 16.5e-9 + shift)
    return waves


def test_single_boundary_known_figures():
    result = gaps.judge(TIME, boundary_p1_p2(), VDD / 2, [10e-9])
    assert result.gap_min == pytest.approx(15.0e-9 - 13.0e-9, abs=1e-13)
    assert result.gap_max == pytest.approx(16.5e-9 - 12.0e-9, abs=1e-13)
    assert result.lead_min == pytest.approx(12.0e-9 - 11.5e-9, abs=1e-13)
    assert result.strobe_lead is None


def test_complement_sets_the_gap_when_it_is_last():
    waves = boundary_p1_p2()
    turn_off(waves, "fb1", 12.0e-9, 14.0e-9)
    result = gaps.judge(TIME, waves, VDD / 2, [10e-9])
    assert result.gap_min == pytest.approx(1.0e-9, abs=1e-13)


def test_overlap_gives_a_negative_gap():
    waves = boundary_p1_p2()
    turn_on(waves, "fb2", 12.8e-9, 13.5e-9)
    result = gaps.judge(TIME, waves, VDD / 2, [10e-9])
    assert result.gap_min == pytest.approx(12.8e-9 - 13.0e-9, abs=1e-13)


def test_late_line_ahead_of_early_gives_a_negative_lead():
    waves = boundary_p1_p2()
    turn_off(waves, "fb1", 11.2e-9, 12.5e-9)
    result = gaps.judge(TIME, waves, VDD / 2, [10e-9])
    assert result.lead_min == pytest.approx(11.2e-9 - 11.5e-9, abs=1e-13)


def two_boundaries(first_gap, second_gap):
    """Two boundaries, 100 ns apart, with the given least gaps."""
    waves = idle()
    turn_off(waves, "fb1e", 11.0e-9, 11.2e-9)
    turn_off(waves, "fb1", 12.0e-9, 12.3e-9)
    on_first = 12.3e-9 + first_gap
    waves["fb2e"] = VDD * np.clip((TIME - on_first) / RAMP + 0.5, 0, 1)
    waves["fb2e_b"] = VDD - waves["fb2e"]
    waves["fb2"] = VDD * np.clip((TIME - on_first - 0.1e-9) / RAMP + 0.5, 0, 1)
    waves["fb2_b"] = VDD - waves["fb2"]

    # second boundary at 110 ns, p2 to p3
    waves["fb2e"] = waves["fb2e"] - VDD * np.clip((TIME - 111.0e-9) / RAMP + 0.5, 0, 1)
    waves["fb2e_b"] = VDD - waves["fb2e"]
    waves["fb2"] = waves["fb2"] - VDD * np.clip((TIME - 112.0e-9) / RAMP + 0.5, 0, 1)
    waves["fb2_b"] = VDD - waves["fb2"]
    on_second = 112.0e-9 + second_gap
    turn_on(waves, "fb3e", on_second, on_second)
    turn_on(waves, "fb3", on_second + 0.2e-9, on_second + 0.2e-9)
    return waves


@pytest.mark.parametrize("first, second, gap_max", [(1.5e-9, 3.0e-9, 3.2e-9), (3.0e-9, 1.5e-9, 3.4e-9)])
def test_worst_of_two_boundaries_in_both_orders(first, second, gap_max):
    result = gaps.judge(TIME, two_boundaries(first, second), VDD / 2, [10e-9, 110e-9])
    assert result.gap_min == pytest.approx(1.5e-9, abs=1e-13)
    assert [b.gap_min for b in result.boundaries] == pytest.approx([first, second], abs=1e-13)
    assert result.gap_max == pytest.approx(gap_max, abs=1e-13)
    assert [b.lead for b in result.boundaries] == pytest.approx([0.8e-9, 1.0e-9], abs=1e-13)
    assert result.lead_min == pytest.approx(0.8e-9, abs=1e-13)


def with_strobe(strobe_at, fb6e_at):
    """p11 to p1 at 10 ns with strobe rising at strobe_at."""
    waves = idle()
    turn_off(waves, "fb6e", fb6e_at, fb6e_at + 0.3e-9)
    turn_off(waves, "fb6", 12.0e-9, 12.3e-9)
    turn_on(waves, "fb1e", 15.0e-9, 15.2e-9)
    turn_on(waves, "fb1", 15.1e-9, 15.3e-9)
    waves["strobe"] = VDD * np.clip((TIME - strobe_at) / RAMP + 0.5, 0, 1)
    return waves


@pytest.mark.parametrize("strobe_at, fb6e_at", [(10.5e-9, 11.0e-9), (11.0e-9, 10.6e-9)])
def test_strobe_lead_sign(strobe_at, fb6e_at):
    result = gaps.judge(TIME, with_strobe(strobe_at, fb6e_at), VDD / 2, [10e-9])
    assert result.strobe_lead == pytest.approx(fb6e_at - strobe_at, abs=1e-13)


def test_strobe_that_does_not_rise_fails():
    waves = with_strobe(10.5e-9, 11.0e-9)
    waves["strobe"] = np.zeros_like(TIME)
    with pytest.raises(MeasurementError, match="strobe"):
        gaps.judge(TIME, waves, VDD / 2, [10e-9])


def test_missing_line_fails():
    waves = boundary_p1_p2()
    del waves["smp8_b"]
    with pytest.raises(MeasurementError, match="smp8_b"):
        gaps.judge(TIME, waves, VDD / 2, [10e-9])


def test_boundary_without_crossings_fails():
    with pytest.raises(MeasurementError, match="no late line"):
        gaps.judge(TIME, boundary_p1_p2(), VDD / 2, [10e-9, 100e-9])


def test_boundary_without_early_line_fails():
    waves = boundary_p1_p2()
    waves["fb1e"] = np.zeros_like(TIME)
    waves["fb1e_b"] = np.full_like(TIME, VDD)
    waves["dmp1e"] = np.zeros_like(TIME)
    waves["dmp1e_b"] = np.full_like(TIME, VDD)
    with pytest.raises(MeasurementError, match="no early line"):
        gaps.judge(TIME, waves, VDD / 2, [10e-9])


@pytest.mark.parametrize("garble", ["nan", "short", "time_backwards", "threshold", "edge_outside", "no_edges"])
def test_garbled_input_fails(garble):
    time, waves, threshold, edges = TIME.copy(), boundary_p1_p2(), VDD / 2, [10e-9]
    if garble == "nan":
        waves["fb3"][100] = np.nan
    elif garble == "short":
        waves["fb3"] = waves["fb3"][:-1]
    elif garble == "time_backwards":
        time[50] = time[49]
    elif garble == "threshold":
        threshold = float("nan")
    elif garble == "edge_outside":
        edges = [190e-9]
    elif garble == "no_edges":
        edges = []
    with pytest.raises(MeasurementError):
        gaps.judge(time, waves, threshold, edges)


def write_window(path, waves, clk_edges):
    """A whole-run window as wrdata writes it: a time column before every vector."""
    clk = np.zeros_like(TIME)
    for edge in clk_edges:
        clk = np.maximum(clk, VDD * np.clip((TIME - edge) / RAMP + 0.5, 0, 1) * (TIME < edge + 50e-9))
    waves = dict(waves, clk=clk, strobe=waves.get("strobe", np.zeros_like(TIME)))
    for name in ("cm1", "cm2"):
        waves[name] = np.zeros_like(TIME)
        waves[name + "_b"] = np.full_like(TIME, VDD)
    columns = []
    for name in ["clk", "strobe"] + gaps.SAVED_LINES:
        columns += [TIME, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_judge_wrdata_finds_the_clk_edges(tmp_path):
    waves = boundary_p1_p2()
    waves["strobe"] = VDD * np.clip((TIME - 11.0e-9) / RAMP + 0.5, 0, 1)
    turn_off(waves, "fb6e", 11.3e-9, 11.6e-9)
    write_window(tmp_path / "lines.txt", waves, [10e-9])
    result = gaps.judge_wrdata(tmp_path / "lines.txt", VDD / 2, 1)
    assert result.gap_min == pytest.approx(2.0e-9, abs=1e-13)
    assert result.lead_min == pytest.approx(0.4e-9, abs=1e-13)
    assert result.strobe_lead == pytest.approx(0.3e-9, abs=1e-13)


def test_judge_wrdata_wrong_edge_count_fails(tmp_path):
    write_window(tmp_path / "lines.txt", boundary_p1_p2(), [10e-9])
    with pytest.raises(MeasurementError):
        gaps.judge_wrdata(tmp_path / "lines.txt", VDD / 2, 12)


def test_judge_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        gaps.judge_wrdata(tmp_path / "none.txt", VDD / 2, 12)


def test_printed_figures_carry_the_prefix(capsys):
    result = gaps.Gaps(boundaries=[], gap_min=3.1e-9, gap_max=3.7e-9, lead_min=2.3e-9, strobe_lead=0.33e-9)
    gaps.print_figures(result, "first_")
    printed = capsys.readouterr().out.splitlines()
    assert printed == [
        "first_gap_min_ns = 3.100",
        "first_gap_max_ns = 3.700",
        "first_lead_min_ns = 2.300",
        "first_strobe_lead_ns = 0.330",
    ]
    gaps.print_figures(result)
    assert capsys.readouterr().out.splitlines()[0] == "gap_min_ns = 3.100"
