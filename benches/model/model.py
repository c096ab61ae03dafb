"""Behavioural model bench: the block benches of one corner, then the model's figures."""

import sys
from pathlib import Path

from reeve import blockbench, captable, modelbench, synthesis
from reeve.measure import MeasurementError

TABLE_PATH = Path("design/reeve_captable.csv")


def main():
    corner = blockbench.Corner.from_environment()
    table = captable.load(TABLE_PATH)
    parameters = modelbench.parameters(corner, table)
    design = synthesis.design()
    print("figures from the model with this corner's block parameters")
    for name, value in modelbench.figures(table, parameters, design).items():
        print(f"{name} = {value:.6g}")
    print("noise_uvrms is an estimate: the OTA's sampled noise from .noise and kT/C, not a noise simulation")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
