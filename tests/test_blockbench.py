import pytest

from reeve import blockbench
from reeve.measure import MeasurementError


def corner(folder, seed=""):
    (folder / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* no cells\n")
    return blockbench.Corner("tt", "tt", 1.8, 27.0, "typ", seed, folder / "header.spice",
                             folder / "cells.spice", folder / "bench")


def test_figures_parsed_by_name():
    output = "Circuit: x\ngain_db = 67.25\noffset_mv = -1.5e-1\nother = 3\n"
    assert blockbench.figures(output, ["offset_mv", "gain_db"]) == {"offset_mv": -0.15, "gain_db": 67.25}


def test_figures_missing_twice_or_garbled():
    with pytest.raises(MeasurementError):
        blockbench.figures("gain_db = 67\n", ["gain_db", "offset_mv"])
    with pytest.raises(MeasurementError):
        blockbench.figures("gain_db = 67\ngain_db = 68\n", ["gain_db"])
    with pytest.raises(MeasurementError):
        blockbench.figures("gain_db = sixty\n", ["gain_db"])
    for garbled in ("e", "1e", "+-3", "."):
        with pytest.raises(MeasurementError):
            blockbench.figures(f"gain_db = {garbled}\n", ["gain_db"])


def test_mismatch_follows_the_seed(tmp_path):
    assert not corner(tmp_path).mismatch
    assert corner(tmp_path, "3").mismatch


def test_environment_must_be_complete():
    with pytest.raises(MeasurementError):
        blockbench.Corner.from_environment({"SIGNOFF_CORNER": "tt"})
    with pytest.raises(MeasurementError):
        blockbench.Corner.from_environment({
            "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "high", "SIGNOFF_TEMP": "27",
            "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d"})


def test_deck_text_includes_header_netlist_and_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setenv("PDK", "sky130A")
    found = corner(tmp_path)
    text = blockbench.deck_text(found, "probe", "r1 a 0 1k\n")
    lines = text.splitlines()
    assert lines[0] == "* probe"
    assert lines[1] == f".include {found.header}" and lines[2] == f".include {found.netlist}"
    assert lines[3].endswith("sky130_fd_sc_hd.spice")
    assert lines[-1] == ".end"


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    found = corner(tmp_path)
    with pytest.raises(MeasurementError):
        blockbench.deck_text(found, "probe", "r1 a 0 1k\n")
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    found.netlist = tmp_path / "missing.spice"
    with pytest.raises(MeasurementError):
        blockbench.deck_text(found, "probe", "r1 a 0 1k\n")


def test_run_prints_figures_and_fails_on_errors(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setenv("PDK", "sky130A")
    found = corner(tmp_path)
    body = "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet x = v(b)\necho \"divided_v = $&x\"\n.endc\n"
    assert blockbench.figures(blockbench.run(found, "divider", "divider", body), ["divided_v"]) == {
        "divided_v": 0.75}
    with pytest.raises(MeasurementError):
        blockbench.run(found, "broken", "broken", "x1 a 0 nocell\n.control\nop\n.endc\n")
