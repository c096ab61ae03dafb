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


def test_figures_of_the_ideal_model_and_the_ook_margin():
    import numpy as np

    from reeve import captable, model, modelrows, synthesis

    table = captable.load("design/reeve_captable.csv")
    design = synthesis.design()
    found = modelbench.figures(table, model.Parameters(), design)
    assert abs(found["gain_dev_20k_db"]) < 0.05 and abs(found["gain_dev_90k_db"]) < 0.05
    assert found["stopband_yield_pct"] == 100 and found["ook_bits_correct"] == 32
    assert found["thd_20k_dbc"] < -150
    assert found["noise_ota_uvrms"] == 0 and found["noise_ktc_uvrms"] == pytest.approx(found["noise_uvrms"])

    # ones sit near 0.2 V and zeros near 0, so a positive slicer offset narrows the margin of the ones
    levels, pattern, _ = modelrows.ook_decisions(table, model.Parameters())
    ones = levels[[bit == "1" for bit in pattern]]
    zeros = levels[[bit == "0" for bit in pattern]]
    for offset in (0.03, -0.03):
        margins = modelbench.figures(table, model.Parameters(slicer_offset_v=offset), design)["ook_margin_mv"]
        expected = min(np.min(ones) - 0.1 - offset, 0.1 + offset - np.max(zeros)) * 1e3
        assert margins == pytest.approx(expected, abs=1e-9)
    assert modelbench.figures(table, model.Parameters(slicer_offset_v=0.03), design)["ook_margin_mv"] < 75
