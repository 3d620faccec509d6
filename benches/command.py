"""Decks of the command benches, built on the sign-off header and netlist, and their runs."""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"

# Cells that the sign-off netlist brings; the wrappers above them are copied without
# their includes, so that the listed cells are never read twice.
LISTED = ("bfo_core", "peak_det", "strongarm", "load_cs")
WRAPPERS = ("lo_analog", "lo_cal", "bfo_lo")
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "command"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise MeasureError(f"${name} does not name a file (run through signoff)")
    return Path(value)


def wrapper_text(name):
    """A wrapper subcircuit file with its includes resolved or dropped."""
    lines = []
    for line in (CELLS / f"{name}.spice").read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (CELLS / match.group(1)).resolve()
            if target.stem in LISTED or target.stem in WRAPPERS:
                continue
            line = f".include {target}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def write_macro(folder):
    """macro.spice: models, corner, listed cells and the wrappers of the whole circuit."""
    parts = [
        f".include {environment_file('SIGNOFF_HEADER')}",
        f".include {environment_file('SIGNOFF_NETLIST')}",
    ]
    parts += [wrapper_text(name) for name in WRAPPERS]
    path = folder / "macro.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def set_params(text, values):
    """Overrides name=value entries of the .param lines."""
    out = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in values.items():
                line = re.sub(rf"(?<![\w.]){name}=\S+", f"{name}={value}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def bench_deck(template, macro, values=None, control=None):
    """A bench deck with its cell includes replaced by the macro and its params set.

    Other cells are included from the project, other bench files are inlined, and
    control, when given, replaces the deck's own .control block.
    """
    lines = []
    macro_done = False
    for line in (BENCHES / template).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match.group(1).startswith("../cells/"):
            stem = Path(match.group(1)).stem
            if stem not in LISTED and stem not in WRAPPERS:
                lines.append(f".include {(BENCHES / match.group(1)).resolve()}")
            elif not macro_done:
                lines.append(f".include {macro}")
                macro_done = True
            continue
        if match:
            lines.append((BENCHES / match.group(1)).read_text())
            continue
        lines.append(line)
    text = set_params("\n".join(lines), values or {})
    if control is not None:
        head, found, _ = text.partition("\n.control")
        if not found:
            raise MeasureError(f"{template} has no .control block")
        text = head + "\n" + control.rstrip() + "\n.end\n"
    return text


def run_ngspice(folder, name, text, outputs):
    """Runs one deck in the folder; fails on an ngspice error or a missing output."""
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith("error")] if log.exists() else ["no log"]
    if result.returncode != 0 or errors:
        raise MeasureError(f"{deck.name}: ngspice exit {result.returncode}; "
                           + "; ".join(errors[:3]))
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing:
        raise MeasureError(f"{deck.name} wrote no {', '.join(missing)}")
