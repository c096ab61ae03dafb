import pytest

from reeve import offsets
from reeve.measure import MeasurementError


def test_committed_bench_loses_its_title_only():
    with open(offsets.DECK_PATH) as handle:
        text = handle.read()
    title, body = offsets.deck_body(text)
    assert title.startswith("offset: input offsets of reeve_ota and reeve_slicer")
    assert body.splitlines() == text.splitlines()[1:]
    assert "echo \"ota_offset_mv = $&ota\"" in body
    assert "echo \"slicer_offset_mv = $&slicer\"" in body


def test_includes_are_dropped():
    text = "* offset\n.include /somewhere/models.spice\n.lib kit tt\nvsup vdd 0 1.8\n.control\nop\n.endc\n.end\n"
    title, body = offsets.deck_body(text)
    assert title == "offset"
    assert body == "vsup vdd 0 1.8\n.control\nop\n.endc\n.end\n"


def test_bench_without_title_or_control_raises():
    with pytest.raises(MeasurementError):
        offsets.deck_body("vsup vdd 0 1.8\n.control\nop\n.endc\n")
    with pytest.raises(MeasurementError):
        offsets.deck_body("* offset\nvsup vdd 0 1.8\n.end\n")
    with pytest.raises(MeasurementError):
        offsets.deck_body("")


def test_figures_in_volts_with_their_signs():
    output = "ota_offset_mv = -0.5434\nslicer_offset_mv = 7.7637\noffset_budget_mv = 7.77\n"
    assert offsets.parse(output) == pytest.approx((-0.5434e-3, 7.7637e-3))
    output = "ota_offset_mv = 0.1617\nslicer_offset_mv = -7.7637\n"
    assert offsets.parse(output) == pytest.approx((0.1617e-3, -7.7637e-3))


def test_unbracketed_or_garbled_figures_raise():
    # the bench prints no slicer offset when +-150 mV does not bracket the trip point
    output = "ota_offset_mv = 0.16\nslicer decisions at -150 and +150 mV did not bracket its trip point\n"
    with pytest.raises(MeasurementError):
        offsets.parse(output)
    with pytest.raises(MeasurementError):
        offsets.parse("ota_offset_mv = nan\nslicer_offset_mv = 1.2\n")
    with pytest.raises(MeasurementError):
        offsets.parse("ota_offset_mv = 0.1\nota_offset_mv = 0.2\nslicer_offset_mv = 1.2\n")


def test_missing_bench_raises(tmp_path):
    with pytest.raises(MeasurementError):
        offsets.offsets(None, tmp_path / "offset.spice")
