import re

import numpy as np
import pytest

from reeve import captable, model, synthesis

DECK = "benches/offset/offset.spice"


def test_offset_gain_is_the_synthesis_figure():
    with open(DECK) as handle:
        found = re.findall(r"^\s*let offset_gain = (\S+)$", handle.read(), re.MULTILINE)
    assert len(found) == 1
    gain = synthesis.offset_gain(synthesis.design().realization)
    assert float(found[0]) == pytest.approx(gain, abs=5e-4)


def test_budget_is_the_signed_sum():
    with open(DECK) as handle:
        text = handle.read()
    assert re.findall(r"^\s*let budget = (.+)$", text, re.MULTILINE) == ["slicer - offset_gain * $ota"]


def test_measured_offset_moves_the_output_up():
    # The deck holds the OTA as xota outn outp outp outn, so its differential output is minus
    # the sampled model's offset (v_out = gain (v_sum - offset)); +2 mV measured moves y up.
    table = captable.load("design/reeve_captable.csv")
    gain = synthesis.offset_gain(synthesis.design().realization)
    measured = 2e-3
    y = model.simulate(table, np.zeros(4000), offset=-measured)[-1]
    # the table's rounded capacitors move the gain by under 1% from the realization's
    assert y == pytest.approx(gain * measured, rel=0.02)
    assert model.simulate(table, np.zeros(4000), offset=measured)[-1] < 0
