import re

import pytest

from reeve import synthesis

DECK = "benches/offset/offset.spice"


def test_offset_gain_is_the_synthesis_figure():
    with open(DECK) as handle:
        found = re.findall(r"^\s*let offset_gain = (\S+)$", handle.read(), re.MULTILINE)
    assert len(found) == 1
    gain = synthesis.offset_gain(synthesis.design().realization)
    assert float(found[0]) == pytest.approx(gain, abs=5e-4)
