#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import cpu, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="CPU seconds of a signoff run by bench, corner and budget line")
    parser.add_argument("root", type=Path, help="signoff's output folder, for example build/signoff/plux")
    parser.add_argument("--whole", type=Path, help="folder whose run-time file holds the whole test command")
    parser.add_argument("--name", default="make_test", help="that command's line (default: %(default)s)")
    options = parser.parse_args()
    try:
        runs = cpu.read_runs(options.root)
        whole = None
        if options.whole:
            times = spice.read_times(options.whole)
            if options.name not in times:
                raise ValueError(f"{options.whole / spice.TIMES}: no '{options.name}' line")
            whole = times[options.name][1]
        print(cpu.report(runs, whole), end="")
    except (OSError, ValueError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
