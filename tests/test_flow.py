import pathlib
import shutil

import pytest

from aster import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def reports(folder, timing="corners.rpt", route="route_clean.rpt", final="finish.rpt"):
    cases = ((timing, flow.TIMING_REPORT), (route, flow.ROUTE_REPORT), (final, flow.FINAL_REPORT))
    for case, name in cases:
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def run(folder, capsys):
    code = flow.main([str(folder)])
    output, errors = capsys.readouterr()
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, errors


def write_timing(folder, text):
    reports(folder, timing=None)
    (folder / flow.TIMING_REPORT).write_text(text)
    return folder


def test_slacks_met(tmp_path, capsys):
    code, figures, _ = run(reports(tmp_path), capsys)
    assert code == 0
    assert figures == {"setup_slack_ns": 2.5, "hold_slack_ns": 0.15, "route_violations": 0,
                       "slew_violations": 0, "capacitance_violations": 0, "fanout_violations": 0}


def test_slacks_violated(tmp_path, capsys):
    code, figures, _ = run(reports(tmp_path, timing="corners_violated.rpt"), capsys)
    assert code == 0
    assert figures["setup_slack_ns"] == -1.25
    assert figures["hold_slack_ns"] == -0.04


def swap_corners(text):
    return (text.replace("Corner: slow", "Corner: other")
            .replace("Corner: fast", "Corner: slow")
            .replace("Corner: other", "Corner: fast"))


def reverse_paths(text):
    paths = text.split("Startpoint:")[1:]
    return "".join("Startpoint:" + path for path in reversed(paths))


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_corners_and_paths(tmp_path, capsys, swap, reverse):
    text = (CASES / "corners.rpt").read_text()
    if swap:
        text = swap_corners(text)
    if reverse:
        text = reverse_paths(text)
    folder = write_timing(tmp_path, text)
    slow, fast = ("fast", "slow") if swap else ("slow", "fast")
    worst = flow.worst_slacks(folder / flow.TIMING_REPORT)
    assert worst["max"] == {slow: 2.5, fast: 3.75}
    assert worst["min"] == {slow: 0.37, fast: 0.15}
    code, figures, _ = run(folder, capsys)
    assert code == 0
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (2.5, 0.15)


def test_route_violations_counted(tmp_path, capsys):
    code, figures, _ = run(reports(tmp_path, route="route_violations.rpt"), capsys)
    assert code == 0
    assert figures["route_violations"] == 3


def test_electrical_violations_counted(tmp_path, capsys):
    code, figures, _ = run(reports(tmp_path, final="finish_violations.rpt"), capsys)
    assert code == 0
    assert (figures["slew_violations"], figures["capacitance_violations"],
            figures["fanout_violations"]) == (2, 0, 1)


@pytest.mark.parametrize("missing", ["timing", "route", "final"])
def test_missing_report_fails(tmp_path, capsys, missing):
    code, figures, errors = run(reports(tmp_path, **{missing: None}), capsys)
    assert code == 1
    assert figures == {}
    assert "cannot read" in errors


@pytest.mark.parametrize("timing, route", [
    ("corners_garbled.rpt", "route_clean.rpt"),
    ("corners.rpt", "route_garbled.rpt"),
    ("corners_slow_only.rpt", "route_clean.rpt"),
])
def test_bad_report_fails(tmp_path, capsys, timing, route):
    code, figures, errors = run(reports(tmp_path, timing=timing, route=route), capsys)
    assert code == 1
    assert figures == {}
    assert errors.startswith("flow: ")


@pytest.mark.parametrize("change", [
    ("max cap violation count 0", "max cap violation count"),
    ("max fanout violation count 0\n", ""),
])
def test_bad_count_fails(tmp_path, capsys, change):
    text = (CASES / "finish.rpt").read_text()
    assert change[0] in text
    reports(tmp_path, final=None)
    (tmp_path / flow.FINAL_REPORT).write_text(text.replace(change[0], change[1]))
    code, figures, errors = run(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert errors.startswith("flow: ")


@pytest.mark.parametrize("change", [
    ("            0.370   slack (MET)", "           -0.370   slack (MET)"),
    ("Path Type: min\nCorner: fast", "Path Type: min_max\nCorner: fast"),
    ("Corner: fast", "Corner: typical"),
    ("Startpoint: count[0]", "No paths found.\n\nStartpoint: count[0]"),
])
def test_inconsistent_line_fails(tmp_path, capsys, change):
    text = (CASES / "corners.rpt").read_text()
    assert change[0] in text
    code, _, errors = run(write_timing(tmp_path, text.replace(change[0], change[1], 1)), capsys)
    assert code == 1
    assert "line" in errors


def test_cut_report_fails(tmp_path, capsys):
    text = (CASES / "corners.rpt").read_text()
    cut = text[:text.rindex("   slack (MET)")].rsplit("\n", 1)[0]
    code, _, errors = run(write_timing(tmp_path, cut), capsys)
    assert code == 1
    assert "no slack" in errors
