#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import canceller_study, codes, model_file  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Canceller tap fits and ADAPT phases on a characterised parameter "
                                                 "file")
    parser.add_argument("params", help="link model parameter file")
    parser.add_argument("--clock-code", type=int, choices=range(64), metavar="0..63",
                        help="centre the phases on this code's decision time rather than the victim's peak")
    parser.add_argument("--codes", help="codes file whose tap codes are also evaluated")
    options = parser.parse_args()
    try:
        params = model_file.read(options.params)
        given = None
        if options.codes:
            found = codes.read_codes(options.codes)
            given = [found[name] for name in codes.TAP_NAMES]
    except (model_file.ParameterError, ValueError) as error:
        print(f"canceller_study: {error}", file=sys.stderr)
        return 1
    print(f"corner {params['corner']}")
    for line in canceller_study.study(params, options.clock_code, given):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
