"""Rerun a bench's deck from a signoff run folder, with a waveform output added."""

import re
import shutil
import subprocess
import sys
from pathlib import Path


class ReplayError(Exception):
    pass


def replay(run_folder, out_folder, edit, outputs):
    """Copy run.sp and cells.spice from run_folder, apply edit(text), run ngspice, check outputs."""
    run_folder, out_folder = Path(run_folder), Path(out_folder)
    deck = run_folder / "run.sp"
    spiceinit = run_folder.parents[2] / "spice" / ".spiceinit"
    for needed in (deck, run_folder / "cells.spice", spiceinit):
        if not needed.is_file():
            raise ReplayError(f"missing {needed}")
    out_folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_folder / "cells.spice", out_folder)
    shutil.copy(spiceinit, out_folder)
    text = edit(deck.read_text())
    (out_folder / "run.sp").write_text(text)
    for output in outputs:
        (out_folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out_folder, capture_output=True, text=True)
    (out_folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReplayError(f"ngspice exited with {result.returncode} in {out_folder}")
    for output in outputs:
        if not (out_folder / output).is_file():
            raise ReplayError(f"ngspice wrote no {output} in {out_folder}")
    return out_folder


def insert_before_end(text, lines):
    """Put lines ahead of the deck's last .end."""
    at = text.rstrip().rfind("\n.end")
    if at < 0:
        raise ReplayError("the deck has no .end")
    return text[:at] + "\n" + "\n".join(lines) + text[at:]


def fail(error):
    print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
    return 1


def printed(path, names):
    """Figures that a bench printed as `name = value`, for the names asked; a missing one fails."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found
