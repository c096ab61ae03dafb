import math
import re

import pytest

from reeve import captable, otanoise
from reeve.measure import MeasurementError

TABLE = "design/reeve_captable.csv"
PARASITIC_F = 0.3e-12

OTA = """\
* a folded cascode in the extracted netlist's shape
.subckt reeve_ota inp inn outp outn cmc vbn vbcn vbp vbcp vdd vss
X6 foldb inn tail vss sky130_fd_pr__nfet_01v8 w=360 l=0.6
X106 tail inp folda vss sky130_fd_pr__nfet_01v8 w=360 l=0.6
X1 vdd vbp foldb vdd sky130_fd_pr__pfet_01v8 w=2366 l=1
X0 folda vbcp outn vdd sky130_fd_pr__pfet_01v8 w=787.5 l=0.5
X24 outn vbcn sinka vss sky130_fd_pr__nfet_01v8 w=480 l=4
X38 sinka vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=2
X205 vss cmc sinka vss sky130_fd_pr__nfet_01v8 w=76 l=2
X70 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=192 l=2
X3 sinka sinka sinka vss sky130_fd_pr__nfet_01v8 w=160 l=4
X605 outp compp vss sky130_fd_pr__res_high_po_1p41 l=5.3
X274 compn vss sky130_fd_pr__cap_mim_m3_1 l=24.5 w=24.5
.ends reeve_ota
"""


@pytest.fixture(scope="module")
def table():
    return captable.load(TABLE)


@pytest.fixture(scope="module")
def devices():
    return otanoise.ota_devices(OTA)


def test_sweep_points():
    assert otanoise.frequency_index(10e6) == 100
    assert otanoise.frequency_index(1e3) == 20
    for off_grid in (15e6, 50.0, 20e9):
        with pytest.raises(ValueError):
            otanoise.frequency_index(off_grid)


def test_summing_parasitic_is_the_netlist_estimate(table):
    # 25 switch units a side at 10 fF of junction and 2 fF of wire
    assert otanoise.summing_parasitic_f(table) == pytest.approx(300e-15)


def test_noise_gain_of_a_dump_and_an_update_phase(table):
    # phase 1 dumps Ca11 to Ca15 and Cb1, 3328.011 fF, into C1 of 1166.99 fF
    assert otanoise.noise_gain(table, 1, PARASITIC_F) == pytest.approx((1166.99 + 3328.011 + 300) / 1166.99, rel=1e-6)
    # phase 8 has C3 in feedback and only the parasitic on the summing node
    assert otanoise.noise_gain(table, 8, PARASITIC_F) == pytest.approx((2546.16 + 300) / 2546.16, rel=1e-6)
    # phase 11 dumps Cc5 and Cd into C6
    assert otanoise.noise_gain(table, 11, 0.0) == pytest.approx((3129.655 + 2115.365 + 53.045) / 3129.655, rel=1e-6)
    with pytest.raises(ValueError):
        otanoise.noise_gain(table, 8, -1e-15)
    with pytest.raises(ValueError):
        otanoise.noise_gain(table, 12, PARASITIC_F)


def test_device_groups(devices):
    assert devices == {
        "input_pair": [("x6", "sky130_fd_pr__nfet_01v8"), ("x106", "sky130_fd_pr__nfet_01v8")],
        "folding_sources": [("x1", "sky130_fd_pr__pfet_01v8")],
        "sinks": [("x38", "sky130_fd_pr__nfet_01v8"), ("x205", "sky130_fd_pr__nfet_01v8")],
        "cascodes": [("x0", "sky130_fd_pr__pfet_01v8"), ("x24", "sky130_fd_pr__nfet_01v8")],
        "tail": [("x70", "sky130_fd_pr__nfet_01v8")],
    }


def test_schematic_sorts_into_every_group():
    with open("design/reeve_ota.spice") as handle:
        found = otanoise.ota_devices(handle.read())
    assert len(found["input_pair"]) == 2
    assert all(found[group] for group in otanoise.GROUPS)


def test_device_groups_fail_on_strange_netlists():
    with pytest.raises(MeasurementError):
        otanoise.ota_devices(OTA.replace("reeve_ota", "reeve_other"))
    with pytest.raises(MeasurementError):
        otanoise.ota_devices(OTA.replace("X70 tail vbn", "X70 tail vbs"))
    with pytest.raises(MeasurementError):
        otanoise.ota_devices(OTA.replace("X1 vdd vbp foldb", "X1 vdd vbcp foldb"))


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("x", "g", "r", "v"))}


def test_update_phase_deck(table, devices):
    text = otanoise.deck_body(table, devices, 8)
    found = instances(text)
    # C3 in feedback, the x3 capacitors sampling the output
    assert found["xsp8_c3p_fbe"][1:4] == ["p8_sump", "p8_c3tp", "on"]
    assert found["xsp8_c3p_sh"][3] == "off"
    for name in ("ca13", "ca23", "ca33", "ca43", "ca53"):
        assert found[f"xsp8_{name}p_smp"][3] == "on"
        assert found[f"xsp8_{name}n_dmp"][3] == "off"
    assert "xsp8_cb1p_smp" not in found
    # the noise input sits between sump and the OTA gate
    assert found["xp8_ota"][1:3] == ["p8_gp", "p8_sumn"]
    assert found["vp8_nin"][1:3] == ["p8_gp", "p8_sump"]
    assert "noise v(p8_outp,p8_outn) vp8_nin dec 20 100 1e+10 1" in text
    assert "set sqrnoise" in text
    assert "let part = onoise.m.xp8_ota.x205.msky130_fd_pr__nfet_01v8[100]" in text


def test_dump_phase_deck(table, devices):
    found = instances(otanoise.deck_body(table, devices, 1))
    for name in ("ca11", "ca12", "ca13", "ca14", "ca15"):
        assert found[f"xsp1_{name}p_dmp"][3] == "on"
        assert found[f"xsp1_{name}p_smp"][3] == "off"
    # Cb1's input plates shorted together and their DC set by a noiseless aid
    assert found["xsp1_cb1_dmp"][1:4] == ["p1_cb1bp", "p1_cb1bn", "on"]
    assert found["gp1_cb1dc"][1:] == ["p1_cb1bp", "p1_vcm", "p1_cb1bp", "p1_vcm", "1n"]
    assert found["xsp1_g1p_dmpe"][1:4] == ["p1_sump", "p1_g1tp", "on"]
    assert found["xsp1_c1p_fbe"][3] == "on"


def test_aids_are_noiseless(table, devices):
    for phase in otanoise.PHASES:
        text = otanoise.deck_body(table, devices, phase)
        found = instances(text)
        p = f"p{phase}"
        assert found[f"g{p}_dcp"][1:] == [f"{p}_outp", f"{p}_sumn", f"{p}_outp", f"{p}_sumn", "1n"]
        assert found[f"g{p}_cmdc"][1:] == [f"{p}_cmdc", f"{p}_cmfb", f"{p}_cmdc", f"{p}_cmfb", "1n"]
        assert not re.search(r"^r\S* .* 1e9$", text, re.MULTILINE)
        # no bench resistor but the 50 ohm vcm feed
        assert [name for name in found if name.startswith("r")] == [f"r{p}_vcm"]
        assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


def phase_output(phase, total=2.0e-8, minimum=1e-22, gate=1.2, density=1.0e-16, hz=1e7, output=1.6e-16,
                 parts=None):
    parts = parts or {"x6": 2e-17, "x106": 2e-17, "x1": 3e-17, "x38": 1e-17, "x205": 1e-17,
                      "x0": 1e-18, "x24": 3e-18, "x70": 0.0}
    p = f"p{phase}"
    lines = [f"noise_total_{p} = {total}", f"spectrum_min_{p} = {minimum}", f"gate_gain_{p} = {gate}",
             f"input_density_{p} = {density}", f"density_hz_{p} = {hz}", f"output_density_{p} = {output}"]
    lines += [f"part_{name}_{p} = {value}" for name, value in parts.items()]
    return "Note: noise analysis\n" + "\n".join(lines) + "\n"


def test_phase_figures_on_a_known_answer(devices):
    found = otanoise.parse_phase(phase_output(8), 8, devices)
    assert found.output_variance == 2.0e-8
    assert found.gate_gain == 1.2
    assert found.input_density == 1.0e-16
    assert found.shares["input_pair"] == pytest.approx(0.25)
    assert found.shares["folding_sources"] == pytest.approx(0.1875)
    assert found.shares["sinks"] == pytest.approx(0.125)
    assert found.shares["cascodes"] == pytest.approx(0.025)
    assert found.shares["tail"] == 0.0


def test_input_variance_is_output_over_gain_squared(table, devices):
    found = {8: otanoise.parse_phase(phase_output(8, total=4.0e-8), 8, devices),
             1: otanoise.parse_phase(phase_output(1, total=4.0e-8), 1, devices)}
    figures = otanoise.referred(found, table, PARASITIC_F)
    gain8 = (2546.16 + 300) / 2546.16
    gain1 = (1166.99 + 3328.011 + 300) / 1166.99
    assert figures.gains[8] == pytest.approx(gain8, rel=1e-6)
    assert figures.variances[8] == pytest.approx(4.0e-8 / gain8 ** 2, rel=1e-6)
    assert figures.variances[1] == pytest.approx(4.0e-8 / gain1 ** 2, rel=1e-6)
    assert math.sqrt(figures.variances[1]) < math.sqrt(figures.variances[8]) / 3


@pytest.mark.parametrize("change", [
    dict(total="nan"),
    dict(total="-1e-8"),
    dict(total=0.0),
    dict(minimum="-3e-21"),
    dict(density="inf"),
    dict(hz=1.1e7),
    dict(parts={"x6": 2e-17, "x106": -2e-17, "x1": 3e-17, "x38": 1e-17, "x205": 1e-17,
                "x0": 1e-18, "x24": 3e-18, "x70": 0.0}),
    dict(parts={"x6": 1e-16, "x106": 1e-16, "x1": 3e-17, "x38": 1e-17, "x205": 1e-17,
                "x0": 1e-18, "x24": 3e-18, "x70": 0.0}),
])
def test_bad_noise_figures_raise(devices, change):
    with pytest.raises(MeasurementError):
        otanoise.parse_phase(phase_output(8, **change), 8, devices)


def test_missing_or_repeated_figures_raise(devices):
    text = phase_output(8)
    with pytest.raises(MeasurementError):
        otanoise.parse_phase(text.replace("noise_total_p8", "noise_total_p9"), 8, devices)
    with pytest.raises(MeasurementError):
        otanoise.parse_phase(text.replace("part_x70_p8 = 0.0\n", ""), 8, devices)
    with pytest.raises(MeasurementError):
        otanoise.parse_phase(text + "noise_total_p8 = 1e-8\n", 8, devices)
    with pytest.raises(MeasurementError):
        otanoise.parse_phase(text.replace("gate_gain_p8 = 1.2", "gate_gain_p8 = "), 8, devices)
