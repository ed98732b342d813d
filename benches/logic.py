"""Logic bench: ssadc8_ctrl in Icarus on strobe decisions from the model at typical."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import ssadc8_model as model

RTL = ROOT / "rtl" / "ssadc8_ctrl.sv"
TESTBENCH = ROOT / "tb" / "ssadc8_ctrl_tb.sv"
CASES_FILE = "logic_cases.txt"
IMAGE_FILE = "logic_tb.vvp"
LOG_FILE = "logic_tb.log"

SCENARIOS = ("enable_rise", "enable_fall", "next", "busy", "hold", "abort_ramp", "abort_reset",
             "test_idle", "test_ramp", "test_reset", "test_en_low", "test_enable")
ENABLES = ("enable_rise", "enable_fall", "test_enable")
ABORTS = ("abort_ramp", "abort_reset", "test_en_low")

# sweep over the input range and past both ends of the ramp
SWEEP_FROM = 0.05
SWEEP_TO = 0.60
SWEEP_STEP = 0.5e-3

BELOW_RAMP = 0.08
ABOVE_RAMP = 0.58

SUMMARY = re.compile(r"summary: cases (\d+) failures (\d+) unknown_outputs (\d+)")


class LogicError(Exception):
    """A bench that cannot give a figure."""


@dataclass
class Case:
    scenario: str
    name: str
    reset_decision: int
    code: int
    decisions: list

    def line(self):
        return f"{self.scenario} {self.name} {self.reset_decision} {self.code} {''.join(map(str, self.decisions))}"


def make_case(scenario, label, vin, ramp, comparator):
    """One conversion at vin; in reset the comparator sees the ramp's start level."""
    if scenario not in SCENARIOS:
        raise LogicError(f"unknown scenario {scenario!r}")
    decisions = model.decisions(ramp, comparator, vin)
    reset_decision = 1 if ramp.v0 >= vin + comparator.offset else 0
    return Case(scenario, f"{label}_{vin * 1e3:.2f}mV", reset_decision, model.code_of(decisions), decisions)


def sweep_inputs():
    steps = round((SWEEP_TO - SWEEP_FROM) / SWEEP_STEP)
    return [SWEEP_FROM + index * SWEEP_STEP for index in range(steps + 1)]


def plan(ramp, comparator):
    cases = [
        make_case("enable_rise", "start_100_after_en_at_clock_high", 0.25, ramp, comparator),
        make_case("enable_fall", "start_100_after_en_at_clock_low", 0.30, ramp, comparator),
        make_case("next", "below_ramp_start", BELOW_RAMP, ramp, comparator),
        make_case("next", "above_ramp_reach", ABOVE_RAMP, ramp, comparator),
        make_case("busy", "start_while_busy", 0.20, ramp, comparator),
        make_case("hold", "valid_and_code_held", 0.33, ramp, comparator),
        make_case("next", "start_after_hold", 0.36, ramp, comparator),
        make_case("abort_ramp", "en_low_in_ramp", 0.15, ramp, comparator),
        make_case("enable_fall", "after_en_low_in_ramp", 0.39, ramp, comparator),
        make_case("abort_reset", "en_low_in_reset", 0.28, ramp, comparator),
        make_case("enable_rise", "after_en_low_in_reset", 0.16, ramp, comparator),
        make_case("test_idle", "test_after_conversion", 0.22, ramp, comparator),
        make_case("next", "start_after_test", 0.26, ramp, comparator),
        make_case("test_ramp", "test_in_ramp", 0.35, ramp, comparator),
        make_case("next", "start_after_test_in_ramp", 0.18, ramp, comparator),
        make_case("test_reset", "test_in_reset", 0.24, ramp, comparator),
        make_case("next", "start_after_test_in_reset", 0.37, ramp, comparator),
        make_case("test_en_low", "en_low_in_test", 0.31, ramp, comparator),
        make_case("test_enable", "en_high_in_test", 0.27, ramp, comparator),
    ]
    sweep = [make_case("next", "sweep", vin, ramp, comparator) for vin in sweep_inputs()]

    if cases[2].code != 0 or cases[3].code != model.CODES - 1:
        raise LogicError(f"range cases give codes {cases[2].code} and {cases[3].code}, expected 0 and 255")
    missing = set(range(model.CODES)) - {case.code for case in sweep}
    if missing:
        raise LogicError(f"the sweep misses {len(missing)} codes, first {min(missing)}")
    return cases + sweep


def check_plan(cases):
    """The testbench starts with EN low, and after an abort EN stays low until an enable case."""
    if not cases or cases[0].scenario not in ENABLES:
        raise LogicError("the first case must raise EN")
    for case, following in zip(cases, cases[1:]):
        if case.scenario in ABORTS and following.scenario not in ENABLES:
            raise LogicError(f"{following.name} follows {case.name} without raising EN")


def write_cases(cases, path):
    check_plan(cases)
    for case in cases:
        if len(case.decisions) != model.STROBES or set(case.decisions) - {0, 1}:
            raise LogicError(f"{case.name}: decisions are not {model.STROBES} bits")
    Path(path).write_text("".join(case.line() + "\n" for case in cases))


def parse_output(text, expected_cases):
    """Failures and unknown outputs from the testbench's output, with its FAIL and UNKNOWN lines."""
    summaries, failed, unknown = [], [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("FAIL "):
            failed.append(line)
        elif line.startswith("UNKNOWN "):
            unknown.append(line)
        elif line.startswith("summary:"):
            match = SUMMARY.fullmatch(line.strip())
            if not match:
                raise LogicError(f"garbled summary: {line!r}")
            summaries.append(tuple(int(value) for value in match.groups()))
        elif line.startswith("ERROR"):
            raise LogicError(f"testbench: {line}")
        else:
            raise LogicError(f"unexpected testbench line: {line!r}")

    if len(summaries) != 1:
        raise LogicError(f"{len(summaries)} summary lines, expected one")
    cases, failures, unknown_outputs = summaries[0]
    if cases != expected_cases:
        raise LogicError(f"testbench ran {cases} cases of {expected_cases}")
    if failures != len(failed):
        raise LogicError(f"summary has {failures} failures but {len(failed)} FAIL lines")
    if (unknown_outputs > 0) != bool(unknown):
        raise LogicError(f"summary has {unknown_outputs} unknown outputs but {len(unknown)} UNKNOWN lines")
    return failures, unknown_outputs, failed + unknown


def compile_testbench(folder, rtl=RTL):
    image = folder / IMAGE_FILE
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(rtl), str(TESTBENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compiled.stderr}")
    if compiled.stderr.strip():
        print(compiled.stderr.strip(), file=sys.stderr)
    return image


def simulate(image, cases_path, expected_cases):
    folder = Path(image).parent
    simulated = subprocess.run(["vvp", "-n", str(image), f"+cases={cases_path}"],
                               cwd=folder, capture_output=True, text=True)
    (folder / LOG_FILE).write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise LogicError(f"vvp exited with {simulated.returncode}:\n{simulated.stderr}")
    if not simulated.stdout.strip():
        raise LogicError("the testbench printed nothing")
    return parse_output(simulated.stdout, expected_cases)


def run(folder, cases):
    folder.mkdir(parents=True, exist_ok=True)
    cases_path = folder / CASES_FILE
    write_cases(cases, cases_path)
    return simulate(compile_testbench(folder), cases_path, len(cases))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as error:
        print(f"logic: environment not set: {error}", file=sys.stderr)
        return 2

    try:
        typical = model.TYPICAL
        cases = plan(typical["ramp"], typical["comparator"])
        failures, unknown_outputs, lines = run(folder, cases)
    except (LogicError, model.ModelError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
