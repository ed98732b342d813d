"""Whole-macro decks run by the command benches, each as an ngspice process of its own."""

import re
import subprocess
from pathlib import Path

import harness

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "benches" / "macro.inc"
LOGIC_IMAGE = ROOT / "build" / "ssadc8_ctrl.vvp"


class RunError(Exception):
    """A macro deck that can't be written, or a run that failed or was cut."""


def subcircuits(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def macro_deck(deck, header, netlist, cells, image, marker, title):
    """A plain macro deck as signoff runs it, on this bench's netlist.

    The listed cells come from the netlist, so the deck's own includes of them go, and the header
    sets vdd.
    """
    given = subcircuits(netlist)
    macro = []
    for line in MACRO.read_text().replace("$ROOT", str(ROOT)).splitlines():
        included = re.match(r"(?i)\.include\s+\S*/(\w+)\.spice\s*$", line)
        if included and included[1].lower() in given:
            continue
        macro.append(re.sub(r'sim_args=\["[^"]*"\]', f'sim_args=["./{image}"]', line))

    lines = [title, f".include {header}", f".include {netlist}", f".include {cells}"]
    for line in Path(deck).read_text().splitlines()[1:]:
        if re.match(r"(?i)\.include\s+macro\.inc\s*$", line):
            lines += macro
        elif re.match(r"(?i)\.param\s+vdd\s*=\s*\S+\s*$", line):
            continue
        elif line.strip().lower() == ".control":
            lines += [line, "set num_threads=1"]
        elif line.strip().lower() == ".endc":
            lines += [f"echo {marker}", line]
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    if "ssadc8_core" not in text or f"./{image}" not in text or marker not in text:
        raise RunError(f"{Path(deck).name} no longer has the parts that this bench adapts")
    return text


def start(folder, name, text, outputs):
    """Write NAME.sp into the run folder and start it; the logic's image is linked in beside it."""
    if not LOGIC_IMAGE.is_file():
        raise RunError(f"missing {LOGIC_IMAGE.relative_to(ROOT)}: run make rtl")
    # ngspice lowers the case of sim_args, so the image is linked into the run folder
    link = folder / LOGIC_IMAGE.name
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC_IMAGE)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, name, process, log, marker):
    """Wait for a run and refuse it when ngspice failed or its log is cut."""
    process.wait()
    log.close()
    if process.returncode != 0:
        raise RunError(f"ngspice exited with {process.returncode} on {name}")
    try:
        harness.check_log((folder / f"{name}.log").read_text(), marker)
    except harness.BenchError as error:
        raise RunError(f"{name}: {error}") from None


def stop(process, log):
    if process is not None and process.poll() is None:
        process.kill()
        process.wait()
    if log is not None:
        log.close()
