"""Crossings report, on recorded logs of signoff sim"""

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
spec = importlib.util.spec_from_file_location("report", ROOT / "crossings" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def copy_case(tmp_path, bench, text):
    (tmp_path / bench).mkdir(exist_ok=True)
    log = tmp_path / bench / "ss_hot.log"
    log.write_text(text)
    return log


def test_passing_run_known_answer():
    print("crossings: trim mirror at ss_hot, every row met")
    run = report.read_run(CASES / "trim_block" / "ss_hot.log", "trim_block", "ss_hot")
    assert run.problems() == []
    assert run.seconds == 3 and run.status == 0
    assert run.figures["ss_hot"]["step_max_pct"] == "1.4385"
    step = next(row for row in run.rows if row.name == "trim_block_step")
    assert (step.value, step.unit, step.limit, step.case) == ("1.43855", "%", "at most 1.5", "ss_hot")
    assert run.simulated() == "schematic mirror_trim"
    assert run.command.startswith("signoff sim crossings/meanta.toml trim_block --samples 0 --corner ss_hot")


def test_missed_row_fails_the_run():
    print("crossings: compliance missed at ss_hot")
    run = report.read_run(CASES / "compliance" / "ss_hot.log", "compliance", "ss_hot")
    assert "row compliance missed on the schematic" in run.problems()
    assert "exit 1" in run.problems()
    assert run.rows[0].value == "0.62" and not run.rows[0].met
    assert run.simulated() == "schematic mirror_trim; extracted dac_array"


def test_missed_stretch_row_gates_nothing():
    print("crossings: a negative M4 margin on a stretch row")
    run = report.read_run(CASES / "headroom" / "ss_hot.log", "headroom", "ss_hot")
    assert run.figures["ss_hot"]["vds4_margin_mv"] == "-12.5"
    assert run.problems({"headroom_m2", "headroom_m4"}) == []
    assert run.problems() == ["row headroom_m4 missed on the schematic"]


def test_bench_error_and_rows_not_measured():
    print("crossings: noise command failed")
    run = report.read_run(CASES / "noise" / "ss_hot.log", "noise", "ss_hot")
    assert run.errors and "exited with 1" in run.errors[0]
    assert [row.status.split(":")[0] for row in run.rows] == ["not measured", "not measured"]
    assert "ss_hot" not in run.figures


def test_rows_with_parameters_keep_their_case():
    print("crossings: full scale with 0.8 uA into IREF")
    run = report.read_run(CASES / "fullscale" / "ss_hot.log", "fullscale", "ss_hot")
    low = next(row for row in run.rows if row.name == "full_scale_iref_low")
    assert (low.case, low.value, low.limit) == ("ss_hot iref=0.8u", "8.01643", "at least 7.88, at most 8.12")
    assert run.figures["ss_hot iref=0.8u"]["trim_code"] == "29"
    assert run.problems() == []


@pytest.mark.parametrize("change, fault", [
    (lambda text: text.replace("(at most 1.5) at ss_hot", "at most 1.5 at ss_hot"), "unread row"),
    (lambda text: text.replace("Not a sign-off.", "Not quite a sign-off."), "unread line"),
    (lambda text: text.replace("elapsed 3 s, exit 0\n", ""), "the run did not finish"),
    (lambda text: text.replace("--corner ss_hot", "--corner ff_cold"), "the command runs corner ff_cold"),
    (lambda text: text.replace("step_max_pct=1.4385", "step_max_pct 1.4385"), "trim_block ss_hot: span_down_pct"),
])
def test_garbled_log_fails(tmp_path, change, fault):
    print(f"crossings: garbled log, expecting '{fault}'")
    log = copy_case(tmp_path, "trim_block", change((CASES / "trim_block" / "ss_hot.log").read_text()))
    problems = report.read_run(log, "trim_block", "ss_hot").problems()
    assert any(problem.startswith(fault) for problem in problems), problems


def test_run_without_netlists_fails(tmp_path):
    print("crossings: a finished run with no netlists recorded")
    log = copy_case(tmp_path, "trim_block", (CASES / "trim_block" / "ss_hot.log").read_text())
    assert report.read_run(log, "trim_block", "ss_hot").problems() == ["signoff recorded no netlists for the run"]


def test_missing_log_fails(tmp_path):
    print("crossings: no log")
    assert report.read_run(tmp_path / "trim_block" / "ss_hot.log", "trim_block", "ss_hot").problems()[0].startswith("no log")


def test_netlists_that_changed_between_runs():
    print("crossings: the mirror's netlist differs in one run of five")
    runs = [report.read_run(CASES / bench / "ss_hot.log", bench, "ss_hot") for bench in ("trim_block", "headroom", "fullscale")]
    changed = report.changed_netlists(runs)
    assert list(changed) == ["mirror_trim.schematic.spice"]
    assert sorted(changed["mirror_trim.schematic.spice"].values()) == [["fullscale/ss_hot"], ["trim_block/ss_hot", "headroom/ss_hot"]]
    assert report.changed_netlists(runs[:2]) == {}


def test_limit_text_for_rows_not_measured():
    print("crossings: limits written out for a row that printed none")
    assert report.limit_text({"max": 4.0}) == "at most 4"
    assert report.limit_text({"min": 7.88, "max": 8.12}) == "at least 7.88, at most 8.12"
    assert report.limit_text({}) == ""


def test_reach_from_configured_corners():
    print("crossings: which configured corner reaches each crossing by at")
    configured = [
        {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
        {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -20, "res": "high", "cap": "high"},
        {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low"},
    ]
    ss_hot = {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"}
    ff_cold_low = {"name": "x", "process": "ff", "vdd": 1.62, "temp": -20, "res": "low", "cap": "low"}
    flipped = {"name": "y", "process": "ss", "vdd": 1.62, "temp": -20, "res": "low", "cap": "low"}
    assert report.reach(ss_hot, configured) == ["ss_cold with at = {temp = 85}"]
    assert report.reach(ff_cold_low, configured) == ["ff_hot with at = {vdd = 1.62, temp = -20}"]
    assert report.reach(flipped, configured) == []


def test_document_keeps_failures(tmp_path):
    print("crossings: whole report from the recorded logs, one run missing")
    document = tmp_path / "crossings.md"
    runs = "trim_block/ss_hot compliance/ss_hot headroom/ss_hot noise/ss_hot fullscale/ss_hot step/ss_hot"
    done = subprocess.run([sys.executable, str(ROOT / "crossings" / "report.py"), "--runs", runs, str(CASES), str(document)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "3 of 6 runs failed, 1 netlists changed between runs" in done.stdout
    text = document.read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by crossings/report.py")
    assert "| compliance | ss_hot | 0.62 % | at most 0.5 | missed on the schematic | schematic mirror_trim; extracted dac_array |" in text
    assert "| noise_1khz | ss_hot | none | at most 4 | not measured: 1 of 1 runs gave no value" in text
    assert "| mirror_trim.schematic.spice |" in text
    assert "| headroom_m4 (stretch) | ss_hot | -12.5 mV | at least 0 | missed on the schematic |" in text
    assert "| step | ss_hot | none | none | no log at" in text
    assert "| ss_hot | 124.89 | -12.5 | 126.32 | 243.55 | 126.42 | 341 | 1.0855 |" in text
