#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["logic/column_search.sv", "logic/column_logic.sv", "model/column_model.sv", "logic/column_logic_tb.sv"]
FIGURES = ("failures", "checks", "reset_unknowns")
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def parse_figures(text):
    found = {}
    for line in text.splitlines():
        line = line.strip()
        name = line.split("=")[0].strip() if "=" in line else None
        if name not in FIGURES:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"garbled figure line: {line!r}")
        if name in found:
            raise BenchError(f"figure printed twice: {name}")
        found[name] = int(match.group(2))

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return found


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not run: {error}") from error
    if result.returncode != 0:
        # figure lines are left out of the message, because stderr may be read as well
        output = (result.stdout + result.stderr).splitlines()
        detail = "\n".join(line for line in output if not FIGURE_LINE.match(line.strip()))
        raise BenchError(f"{command[0]} exited with {result.returncode}\n{detail}")
    return result.stdout + result.stderr


def run_bench(sources, top, work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources], ROOT)
    log = run(["vvp", "-n", str(image)], work)
    return parse_figures(log), log


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        figures, log = run_bench([ROOT / source for source in SOURCES], "column_logic_tb", work)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    # the bench's own figure lines are not echoed, so that each figure is read once
    for line in log.splitlines():
        if not FIGURE_LINE.match(line.strip()):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
