import math

import pytest

from reeve import devices

SWITCH = """* switch
.subckt sw a b en vss units=1
* comment line
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={5*units} l=0.15 nf=1 ad={1.45*units}
+ as={1.45*units} pd=10.58 ps=10.58 ; trailing note
.ends sw
"""

PARENT = """* parent
.subckt pair x y z en vss
xa x y en vss sw units=2
xb y z en vss sw
xc x vss sky130_fd_pr__cap_mim_m3_1 w=14 l=7
cw x vss 10f
.ends pair
"""


def test_sizes_follow_the_parameters():
    cell = devices.parse(SWITCH)
    assert cell.ports == ["a", "b", "en", "vss"]
    device = cell.device("xn")
    assert device.kind == "mos" and device.polarity == "n" and device.lvt
    assert device.nets == ["a", "en", "b", "vss"]
    assert device.size("w") == pytest.approx(5.0)
    assert device.params["as"] == pytest.approx(1.45)
    wide = devices.parse(SWITCH, {"units": 3}).device("xn")
    assert wide.size("w") == pytest.approx(15.0)


def test_fingers_split_the_width():
    text = SWITCH.replace("w={5*units} l=0.15 nf=1", "w=40 l=0.5 nf=4")
    device = devices.parse(text).device("xn")
    assert device.fingers == 4
    assert device.finger_width == pytest.approx(10.0)


def test_flatten_maps_nets_and_keeps_capacitors():
    cell = devices.parse(PARENT)
    assert cell.estimates == [("cw", "x", "vss", pytest.approx(10e-15))]
    flat = {device.name: device for device in devices.flatten(cell, {"sw": SWITCH})}
    assert flat["xa/xn"].nets == ["x", "en", "y", "vss"]
    assert flat["xa/xn"].size("w") == pytest.approx(10.0)
    assert flat["xb/xn"].nets == ["y", "en", "z", "vss"]
    assert flat["xb/xn"].size("w") == pytest.approx(5.0)
    assert flat["xc"].kind == "mim" and flat["xc"].size("l") == pytest.approx(7.0)


def test_design_cells_read():
    ota = devices.read("design/reeve_ota.spice")
    assert ota.device("xin1").finger_width == pytest.approx(10.0)
    assert ota.device("xsrca").nets == ["folda", "vbp", "vdd", "vdd"]
    for name in ("reeve_tgate", "reeve_bias", "reeve_cmfb"):
        cell = devices.read(f"design/{name}.spice")
        assert cell.name == name and cell.devices


def test_numbers_with_suffixes():
    assert devices.number("10f") == pytest.approx(1e-14)
    assert devices.number("2meg") == pytest.approx(2e6)
    assert devices.number("0.5u") == pytest.approx(5e-7)
    assert math.isclose(devices.evaluate("{(2+4)/3*units}", {"units": 2.0}), 4.0)


@pytest.mark.parametrize("text", [
    SWITCH.replace(" w={5*units}", ""),
    SWITCH.replace("{5*units}", "{5*fingers}"),
    SWITCH.replace("{5*units}", "{5*}"),
    SWITCH.replace(".ends sw", ""),
    SWITCH.replace("xn a en b vss", "xn a en b"),
    SWITCH.replace("xn a", "rn a"),
    SWITCH.replace("l=0.15", "l=-0.15"),
    SWITCH.replace("w={5*units}", "w=five"),
    "",
])
def test_garbled_subcircuits_fail(text):
    with pytest.raises(devices.SchematicError):
        devices.parse(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        devices.read(tmp_path / "absent.spice")


def test_unknown_cell_fails():
    with pytest.raises(devices.SchematicError):
        devices.flatten(devices.parse(PARENT), {})
