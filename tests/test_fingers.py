import pytest

from reeve import fingers

CASES = "tests/cases"


def merge(tmp_path, name):
    output = tmp_path / f"{name}.spice"
    assert fingers.main([f"{CASES}/{name}.spice", "-o", str(output)]) == 0
    return output.read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields if "=" in field)
            positional = [field for field in fields if "=" not in field]
            found[fields[0]] = (positional[1:-1], positional[-1], params)
    return found


def test_mirrored_fingers_merge_with_areas_on_their_own_nets(tmp_path):
    found = devices(merge(tmp_path, "fingers_mirrored"))
    nets, model, params = found["X0"]
    assert "X1" not in found
    assert nets == ["out", "in", "tail", "vss"] and model == "sky130_fd_pr__nfet_01v8"
    assert float(params["w"]) == pytest.approx(4.0)
    assert float(params["l"]) == pytest.approx(0.5)
    assert params["nf"] == "2"

    # out takes X0's drain and X1's source, tail the other two sides
    assert float(params["ad"]) == pytest.approx(0.4)
    assert float(params["pd"]) == pytest.approx(3.8)
    assert float(params["as"]) == pytest.approx(0.87)
    assert float(params["ps"]) == pytest.approx(6.87)


def test_other_devices_and_ports_stay(tmp_path):
    text = merge(tmp_path, "fingers_mirrored")
    lines = text.splitlines()
    assert ".subckt pair out in tail vss" in lines
    assert "X2 out vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7" in lines
    assert "X3 out mid vss sky130_fd_pr__res_high_po_1p41 l=5.3" in lines
    assert "Cw0 out tail 1.5e-15" in lines and "Cw1 in vss 2.25e-16" in lines
    assert lines[-1] == ".ends pair"


def test_fingers_that_differ_stay_apart(tmp_path):
    found = devices(merge(tmp_path, "fingers_apart"))
    assert sorted(found) == ["X0", "X1", "X2", "X3", "X4", "X5", "X6"]
    assert found["X0"][2]["nf"] == "2"
    assert float(found["X0"][2]["w"]) == pytest.approx(4.0)
    for name in ("X1", "X2", "X3", "X4", "X5", "X6"):
        assert found[name][2]["nf"] == "1"
    assert float(found["X3"][2]["w"]) == pytest.approx(3.0)
    assert found["X5"][1] == "sky130_fd_pr__nfet_01v8_lvt"


def test_shorted_dummies_merge_with_their_twin(tmp_path):
    found = devices(merge(tmp_path, "fingers_dummy"))
    assert sorted(found) == ["X0", "X1"]
    nets, _, params = found["X0"]
    assert nets == ["vdd"] * 4
    assert params["nf"] == "2"
    assert float(params["w"]) == pytest.approx(7.0)
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(1.015 + 0.5075 + 265.93)
    assert float(params["pd"]) + float(params["ps"]) == pytest.approx(7.58 + 3.79 + 1985.96)


def test_no_instance_multiplier(tmp_path):
    for name in ("fingers_mirrored", "fingers_apart", "fingers_dummy"):
        for line in merge(tmp_path, name).splitlines():
            assert not any(field.lower().startswith("m=") for field in line.split())


def test_counts_printed(tmp_path, capsys):
    merge(tmp_path, "fingers_apart")
    assert "apart: 8 MOS fingers into 7 devices" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("X1 tail in out vss", "X1 tail in out", "terminals"),
    ("w=2 l=0.5\nX2", "w=2 l=half\nX2", "not a number"),
    ("X1 tail in out vss", "Q1 tail in out vss", "cannot read"),
    ("ps=1.2 w=2", "ps=1.2 m=2 w=2", "parameters"),
    ("X3 out mid vss sky130_fd_pr__res_high_po_1p41", "X3 out mid vss sky130_fd_pr__diode_pw2nd_05v5", "neither"),
    ("Cw1 in vss 2.25e-16", "* note\n+ Cw1 in vss 2.25e-16", "continuation"),
])
def test_garbled_netlist_fails_and_writes_nothing(tmp_path, capsys, old, new, message):
    text = (tmp_path / "in.spice")
    original = open(f"{CASES}/fingers_mirrored.spice").read()
    assert old in original
    text.write_text(original.replace(old, new))
    output = tmp_path / "out.spice"
    assert fingers.main([str(text), "-o", str(output)]) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_empty_subcircuit_fails(tmp_path, capsys):
    text = tmp_path / "in.spice"
    text.write_text("* nothing drawn\n.subckt pair out in tail vss\n.ends pair\n")
    output = tmp_path / "out.spice"
    assert fingers.main([str(text), "-o", str(output)]) == 1
    assert "holds no device" in capsys.readouterr().err
    assert not output.exists()


def test_missing_file_fails(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert fingers.main([str(tmp_path / "absent.spice"), "-o", str(output)]) == 1
    assert "absent.spice" in capsys.readouterr().err
    assert not output.exists()
