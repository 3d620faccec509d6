#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Top module, sources and printed figure of each bench
BENCHES = [
    ("logic_tb", ["rtl/lo_cal.sv", "model/bfo_lo.sv", "benches/logic_tb.sv"], "failures"),
    ("reset_tb", ["rtl/lo_cal.sv", "benches/reset_tb.sv"], "reset_unknowns"),
]

FINISHED = re.compile(r"(?m)^\S+: \$finish called at \d+")
# Diagnostics of the benches, passed on to stderr so that a miss can be read
DIAGNOSTIC = re.compile(r"(?m)^(FAIL|UNKNOWN|FATAL|ERROR|WARNING).*$")


class BenchError(Exception):
    pass


def figure(output, name):
    """The count printed once by a bench as 'name = N'; any other line naming it is an error."""
    lines = [line.strip() for line in output.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines name {name}, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"unreadable figure line: {lines[0]!r}")
    return int(match[1])


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}")
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


def bench(top, sources, name, folder):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources], folder, f"{top}.compile.log")

    output = run(["vvp", "-n", str(image)], folder, f"{top}.log")
    for match in DIAGNOSTIC.finditer(output):
        print(match[0], file=sys.stderr)
    if not FINISHED.search(output):
        raise BenchError(f"{top} ended without reaching $finish")
    return figure(output, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for top, sources, name in BENCHES:
            figures[name] = bench(top, sources, name, folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
