#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import channel, spice  # noqa: E402


def main():
    folder = spice.run_folder().resolve()
    header = spice.header(folder)
    try:
        loss, fext = channel.run(folder, header)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in channel.figures(loss, fext):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
