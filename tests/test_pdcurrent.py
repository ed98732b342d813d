"""Tests of the power-down bench's settings loop, run by ngspice on stand-in circuits."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_block():
    deck = (ROOT / "benches" / "pdcurrent.sp").read_text()
    start, end = deck.index("\n.control"), deck.index("\n.endc")
    return deck[start + 1:end + len("\n.endc")]


def run(tmp_path, case, edit=None):
    """Figures that ngspice prints for the bench's loop on a stand-in circuit, and its output."""
    circuit = (CASES / case).read_text()
    if edit:
        circuit = edit(circuit)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{circuit}\n{control_block()}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+_ua) = (\S+)$", output, re.M):
        figures[name] = float(value)
    return figures, output


# known answers

# pull_up: SLOPE 0 leaves SLOPE5 low as well as SLOPE0, and the 0.5 uA step comes after TEST rises.
# pull_down: SLOPE 63 with TRIM -31 holds every pin high, and the 0.5 uA step ends when TEST rises.
KNOWN = {
    "pdcurrent_pull_up.sp": {
        "idd_design_ua": 5.052571, "idd_slope0_ua": 5.712571, "idd_mixed_ua": 3.84, "idd_slope63_ua": 3.028571,
        "idd_ua": 5.712571, "idd_logic_ua": 1.82, "idd_analog_ua": 3.892571,
    },
    "pdcurrent_pull_down.sp": {
        "idd_design_ua": 2.78, "idd_slope0_ua": 2.12, "idd_mixed_ua": 3.992571, "idd_slope63_ua": 4.804,
        "idd_ua": 4.804, "idd_logic_ua": 1.82, "idd_analog_ua": 2.984,
    },
}


@pytest.mark.parametrize("case", sorted(KNOWN))
def test_worst_setting_and_half(tmp_path, case):
    figures, output = run(tmp_path, case)
    for name, value in KNOWN[case].items():
        assert figures.get(name) == pytest.approx(value, abs=1e-4), f"{name}\n{output}"


# failures

def test_missing_logic_ammeter_leaves_no_figure(tmp_path):
    figures, output = run(tmp_path, "pdcurrent_pull_up.sp",
                          lambda text: text.replace("Vlogic vdd vdd_logic 0", "Rlogic_feed vdd vdd_logic 1"))
    assert "idd_ua" not in figures
    assert "only 0 of 4 settings measured" in output


def test_missing_pin_source_stops_the_loop(tmp_path):
    figures, output = run(tmp_path, "pdcurrent_pull_up.sp", lambda text: text.replace("Vs3 s3 0 0\n", ""))
    assert "idd_ua" not in figures


def test_pin_that_does_not_follow_its_setting_leaves_no_figure(tmp_path):
    # SLOPE3 pulled high in place of its source, which SLOPE 0 and SLOPE 21 want low
    figures, output = run(tmp_path, "pdcurrent_pull_up.sp", lambda text: text.replace("Vs3 s3 0 0", "Rs3 s3 vdd 1k"))
    assert "idd_ua" not in figures
    assert "only 2 of 4 settings measured" in output
