#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plux import cpu, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run a command and add its wall and CPU seconds (its children "
                                                 "included) to the run-time file of a folder")
    parser.add_argument("--folder", type=Path, help="folder of the run-time file (default: the bench's run folder)")
    parser.add_argument("--name", default=cpu.BENCH_LINE, help="name of the line (default: %(default)s)")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command, after --")
    options = parser.parse_args()
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command")
    folder = options.folder or spice.run_folder()
    folder.mkdir(parents=True, exist_ok=True)

    # The command's output goes straight through, because signoff reads the figures a bench prints.
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL)
    except OSError as error:
        print(f"timed: {command[0]}: {error}", file=sys.stderr)
        return 127
    _, status, usage = os.wait4(process.pid, 0)
    spice.record_time(folder, options.name, time.monotonic() - start, usage.ru_utime + usage.ru_stime)
    code = os.waitstatus_to_exitcode(status)
    return code if code >= 0 else 128 - code


if __name__ == "__main__":
    sys.exit(main())
