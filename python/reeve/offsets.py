"""Input offsets of the OTA and the slicer at a corner, from the committed offset bench."""

import argparse
import sys

from reeve import blockbench
from reeve.measure import MeasurementError

DECK_PATH = "benches/offset/offset.spice"
NAME = "offset"
FIGURES = ("ota_offset_mv", "slicer_offset_mv")


def deck_body(text):
    """The bench without its title line, which blockbench writes, and without includes, since
    blockbench includes the corner's models and cells itself."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError("the offset bench does not begin with a title line")
    body = [line for line in lines[1:] if not line.strip().lower().startswith((".include", ".lib"))]
    if not any(line.strip().lower() == ".control" for line in body):
        raise MeasurementError("the offset bench has no control block")
    return lines[0][1:].strip(), "\n".join(body) + "\n"


def parse(output):
    """(ota_offset_v, slicer_offset_v) from the bench's printed figures in mV."""
    found = blockbench.figures(output, list(FIGURES))
    return found["ota_offset_mv"] * 1e-3, found["slicer_offset_mv"] * 1e-3


def offsets(corner, deck_path=DECK_PATH):
    """(ota_offset_v, slicer_offset_v) of the corner's sample, in volts.

    ota_offset_v is the OTA's differential output in unity feedback, v(outp) - v(outn) with outn
    on its inp and outp on its inn: a source of this value added to v(sump) - v(sumn) stands for
    the offset (the charge model's offset argument takes its negative). slicer_offset_v is the
    input excess over the threshold, (v(inp) - v(inn)) - (v(thp) - v(thn)), at which the slicer's
    decision flips, found to 0.3 mV within +-150 mV; outside that range the bench prints nothing
    and this raises.
    """
    try:
        with open(deck_path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"{deck_path}: {error}") from None
    title, body = deck_body(text)
    return parse(blockbench.run(corner, NAME, title, body))


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA and slicer offsets at the corner of the environment")
    parser.add_argument("--deck", default=DECK_PATH)
    args = parser.parse_args(argv)
    ota, slicer = offsets(blockbench.Corner.from_environment(), args.deck)
    print(f"ota_offset = {ota * 1e3:.4f} mV, slicer_offset = {slicer * 1e3:.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
