import pytest

from reeve import modelbench
from reeve.common import MIM_CA_HIGH, MIM_CA_LOW, MIM_CA_NOM, MIM_DW_HIGH
from reeve.measure import MeasurementError


def environment(folder):
    return {
        "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "85",
        "SIGNOFF_CAP": "high", "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
    }


def test_mim_corners():
    assert modelbench.mim_corner("typ")[0] == MIM_CA_NOM
    assert modelbench.mim_corner("high") == (MIM_CA_HIGH, MIM_DW_HIGH)
    assert modelbench.mim_corner("low")[0] == MIM_CA_LOW
    with pytest.raises(MeasurementError):
        modelbench.mim_corner("nokit")


def test_header_from_the_deck_run(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt reeve_ota a b\n.ends\n")
    (tmp_path / "run.sp").write_text("* run at ss\n.include models.spice\n.temp 85\n.include cells.spice\nx1 a b reeve_ota\n")
    corner = modelbench.corner_of_deck_run(environment(tmp_path))
    assert corner.header == tmp_path / "model_header.spice"
    assert corner.header.read_text() == "* run at ss\n.include models.spice\n.temp 85\n"
    assert corner.temp_c == 85.0 and not corner.mismatch


def test_header_file_kept_when_signoff_wrote_it(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 85\n")
    corner = modelbench.corner_of_deck_run(environment(tmp_path))
    assert corner.header == tmp_path / "header.spice"


def test_deck_run_without_header_or_cells(tmp_path):
    with pytest.raises(MeasurementError):
        modelbench.corner_of_deck_run(environment(tmp_path))
    (tmp_path / "run.sp").write_text("* run\n.temp 85\nx1 a b reeve_ota\n")
    with pytest.raises(MeasurementError):
        modelbench.corner_of_deck_run(environment(tmp_path))
    partial = environment(tmp_path)
    del partial["SIGNOFF_TEMP"]
    with pytest.raises(MeasurementError):
        modelbench.corner_of_deck_run(partial)
