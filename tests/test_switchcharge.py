import re

import pytest

from reeve import captable, switchcharge
from reeve.measure import MeasurementError

TABLE = "design/reeve_captable.csv"


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


@pytest.fixture(scope="module")
def drivers():
    with open(switchcharge.DRIVE_PATH) as handle:
        return switchcharge.line_drivers(handle.read())


@pytest.fixture(scope="module")
def deck(table, drivers):
    return switchcharge.deck_body(table, drivers)


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("x", "v"))}


def test_classes_take_the_filter_sizes(table):
    cases = switchcharge.cases(table)
    feedback, top, short = cases["feedback"], cases["top"], cases["short"]
    # C4 is the median of C1 to C5 (1.17, 2.07, 2.39, 2.44, 2.55 pF)
    assert [cap.name for cap in feedback.caps] == ["C4"]
    assert (feedback.line, feedback.units, feedback.signal_units) == ("fb4e", 1, [3])
    # Ca12 alone on group 1's top plate of phase 7, behind two-unit switches
    assert [cap.name for cap in top.caps] == ["Ca12"]
    assert (top.line, top.units, top.other_units) == ("vcm7e", 2, 2)
    assert [cap.name for cap in short.caps] == ["C6"]
    assert (short.line, short.units, short.other_units, short.signal_units) == ("sh6", 1, 2, [2])


def test_sequencer_drivers(drivers):
    assert drivers["fb4e"] == (1, 1)
    assert drivers["vcm7e"] == (1, 6)
    assert drivers["sh6"] == (1, 2)
    assert drivers["vcm6e"] == (2, 8)
    with pytest.raises(MeasurementError):
        switchcharge.line_drivers("module reeve_sequencer_drive; endmodule")


def test_inverter_cells():
    assert switchcharge.inverter(1, balanced=True) == "sky130_fd_sc_hd__clkinv_1"
    assert switchcharge.inverter(2, balanced=True) == "sky130_fd_sc_hd__clkinv_2"
    assert switchcharge.inverter(1) == "sky130_fd_sc_hd__inv_1"
    assert switchcharge.inverter(6) == "sky130_fd_sc_hd__inv_6"
    assert switchcharge.inverter(3) == "sky130_fd_sc_hd__inv_2"
    assert switchcharge.inverter(12) == "sky130_fd_sc_hd__inv_8"


def test_both_halves_open_from_one_line(deck):
    found = instances(deck)
    for opening, line in (("fe{}_fbe", "lfeedback"), ("to{}_vcm", "ltop"), ("sh{}_sht", "lshort"),
                          ("sh{}_shb", "lshort")):
        for half in "pn":
            assert found["xs" + opening.format(half)][3:5] == [line, line + "_b"]
            # the probe copies stay open
            assert found["xs" + opening.format(half + "a")][3:5] == ["off", "off_b"]
    # the line one inverter after its source, the complement two, as the sequencer has them
    assert found["xltop_drive"][1] == "ltop_src" and found["xltop_drive"][6] == "ltop"
    assert found["xltop_drive"][7] == "sky130_fd_sc_hd__clkinv_1"
    assert found["xltop_pre"][6] == "ltop_mid"
    assert found["xltop_drive_b"][1] == "ltop_mid" and found["xltop_drive_b"][7] == "sky130_fd_sc_hd__inv_6"


def test_plates_carry_the_filter_capacitors(deck):
    found = instances(deck)
    for prefix, name, units in (("fe", "c", 45), ("to", "ca12", 21), ("sh", "c", 59)):
        for half in ("p", "n", "pa", "na"):
            count = len([key for key in found if re.fullmatch(rf"xc{prefix}{half}_{name}_u\d+", key)])
            assert count == units
    assert found["xcfep_c_u0"][1:3] == ["fep_t", "fep_b"]
    assert found["vtop_level"][3] == "1.2" and found["vton_level"][3] == "0.6"
    assert found["vtrp_level"][3] == "0.6" and found["vtrn_level"][3] == "1.2"
    assert found["xstop_ca12_smp"][1:4] == ["top_ca12b", "top_level", "on"]
    assert found["xsfep_fbe"][1:3] == ["vcmsrc", "fep_t"]
    assert found["xsfep_fb"][3] == "on" and found["xsfep_sh"][3] == "off"
    assert found["xsshp_fbe"][3] == "off" and found["xsshp_fb"][3] == "off"
    assert found["vshpa_drive"][1:] == ["shpa_t", "0", "dc", "0.9", "ac", "1"]
    assert found["vshpa_far"][1:] == ["shpa_b", "0", "dc", "0.9", "ac", "0"]
    assert not re.search(r"\bm\s*=", deck, re.IGNORECASE)


def test_lines_carry_the_filter_load(table, deck):
    units = switchcharge.line_units(table)
    # vcm7e opens the phase 7 top plates of all five groups, 2 + 2 + 3 + 1 + 1 units a side
    assert units["vcm7e"] == 18 and units["sh6"] == 4 and units["fb4e"] == 2
    found = instances(deck)
    assert found["xsltop_rest"][1:] == ["vcmsrc", "vcmsrc", "ltop", "ltop_b", "vdd", "0", "reeve_tgate",
                                        "units=14"]
    assert "xslshort_rest" not in found and "xslfeedback_rest" not in found


def test_plates_are_read_on_the_grid(deck):
    assert switchcharge.time_index(4.5) == 450
    assert switchcharge.time_index(26.0) == 2600
    with pytest.raises(ValueError):
        switchcharge.time_index(4.505)
    assert "let step_fep = v(fep_t)[2600] - v(fep_t)[450]" in deck
    assert " interp" in deck


def test_charges_of_known_steps():
    # 2 mV on 1 pF
    assert switchcharge.plate_charge(2e-3, 1e-12) == pytest.approx(2e-15)
    # 30 fF to ground moved by 30 mV, 3 pF across which 0.1 mV opened
    assert switchcharge.floating_charge(30e-3, 0.1e-3, 3.03e-12, 30e-15) == pytest.approx(0.9e-15 + 0.3e-15)
    with pytest.raises(MeasurementError):
        switchcharge.plate_charge(2e-3, 0.0)
    with pytest.raises(MeasurementError):
        switchcharge.floating_charge(30e-3, 0.1e-3, 30e-15, 3.03e-12)


def bench_output(steps, across=(0.0, 0.0), before=4.5e-9, after=26e-9, reversed_top=None):
    """Printed figures of the deck; the reversed top plates take the top pair swapped unless given."""
    if reversed_top is None:
        reversed_top = steps[1][::-1]
    lines = [f"time_before = {before}", f"time_after = {after}"]
    for kind, (p, n) in zip(("fe", "to", "tr", "sh"), (steps[0], steps[1], reversed_top, steps[2])):
        lines += [f"step_{kind}p = {p}", f"step_{kind}n = {n}"]
    lines += [f"across_shp = {across[0]}", f"across_shn = {across[1]}"]
    lines += ["self_fepa = 2.4e-12", "self_fena = 2.4e-12", "self_topa = 1.2e-12", "self_tona = 1.2e-12",
              "self_trpa = 1.2e-12", "self_trna = 1.2e-12",
              "self_shpa = 3.16e-12", "ground_shpa = 3e-14", "self_shna = 3.16e-12", "ground_shna = 3e-14"]
    return "\n".join(lines) + "\n"


UNITS = {"feedback": 1, "top": 2, "top_reversed": 2, "short": 1}


def test_parse_on_known_steps():
    found = switchcharge.parse(bench_output([(1e-3, 1e-3), (2e-3, 1.5e-3), (30e-3, 30e-3)], (1e-4, 0.0)), UNITS)
    assert found["feedback"] == pytest.approx((2.4e-15, 0.0))
    # the top plate's 2.4 fC and 1.8 fC over two units
    assert found["top"] == pytest.approx((1.2e-15, 0.3e-15))
    assert found["short"] == pytest.approx((0.9e-15 + 0.313e-15, 0.313e-15))


def test_differential_follows_the_halves_in_both_orders():
    first = switchcharge.parse(bench_output([(1.0e-3, 1.1e-3), (2e-3, 1.5e-3), (30e-3, 31e-3)]), UNITS)
    second = switchcharge.parse(bench_output([(1.1e-3, 1.0e-3), (1.5e-3, 2e-3), (31e-3, 30e-3)]), UNITS)
    for kind in switchcharge.CLASSES:
        assert first[kind][1] == pytest.approx(-second[kind][1])
        assert first[kind][1] != 0
    assert first["feedback"][1] == pytest.approx(-0.24e-15)
    assert second["top"][1] == pytest.approx(-0.3e-15)


def test_bad_bench_output_raises():
    good = bench_output([(1e-3, 1e-3), (2e-3, 1.5e-3), (30e-3, 30e-3)])
    with pytest.raises(MeasurementError):
        switchcharge.parse(good.replace("step_top = 0.002\n", ""), UNITS)
    with pytest.raises(MeasurementError):
        switchcharge.parse(good.replace("step_ton = 0.0015", "step_ton = nan"), UNITS)
    with pytest.raises(MeasurementError):
        switchcharge.parse(good.replace("self_topa = 1.2e-12", "self_topa = -1.2e-12"), UNITS)
    with pytest.raises(MeasurementError):
        switchcharge.parse(bench_output([(1e-3, 1e-3), (2e-3, 1.5e-3), (30e-3, 30e-3)], after=20e-9), UNITS)
    with pytest.raises(MeasurementError):
        switchcharge.parse(good + "step_fep = 0.001\n", UNITS)
    with pytest.raises(ValueError):
        switchcharge.parse(good, dict(UNITS, top=0))


def test_missing_drive_file_raises(table, tmp_path):
    with pytest.raises(MeasurementError):
        switchcharge.switch_charges(None, table, drive_path=tmp_path / "none.sv")


def test_top_split_separates_signal_from_constant():
    # 2.4 and 1.8 fC on two units at +0.6 V, and 1.5 and 1.7 fC reversed
    found = switchcharge.parse(bench_output([(1e-3, 1e-3), (2e-3, 1.5e-3), (30e-3, 30e-3)],
                                            reversed_top=(1.25e-3, 1.4166666666666667e-3)), UNITS)
    assert found["top"][1] == pytest.approx(0.3e-15)
    assert found["top_reversed"][1] == pytest.approx(-0.1e-15)
    constant, per_volt = switchcharge.top_split(found)
    assert constant == pytest.approx(0.1e-15)
    assert per_volt == pytest.approx(0.2e-15 / 0.6)
    constant, per_volt = switchcharge.top_split(dict(found, top=found["top_reversed"], top_reversed=found["top"]))
    assert constant == pytest.approx(0.1e-15) and per_volt == pytest.approx(-0.2e-15 / 0.6)
