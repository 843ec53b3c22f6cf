import argparse
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
TIMING_REPORT = "6_corners.rpt"
ROUTE_REPORT = "5_route_drc.rpt"
FINAL_REPORT = "6_finish.rpt"
COUNTS = {
    "slew_violations": "max slew violation count",
    "capacitance_violations": "max cap violation count",
    "fanout_violations": "max fanout violation count",
}

SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*")
PATH_TYPE = re.compile(r"Path Type: (\S+)\s*")
CORNER = re.compile(r"Corner: (\S+)\s*")
VIOLATION = re.compile(r"  violation type: \S.*")
SOURCES = re.compile(r"    srcs: .*")
BOX = re.compile(r"    bbox = \( -?[\d.]+, -?[\d.]+ \) - \( -?[\d.]+, -?[\d.]+ \) on Layer \S+\s*")


class ReportError(ValueError):
    pass


def read_lines(path):
    try:
        return pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path}: not a text report") from None


def worst_slacks(path, corners=CORNERS):
    """Worst slack of each corner, for max (setup, recovery) and min (hold, removal) paths."""
    worst = {"max": {}, "min": {}}
    current = None

    def incomplete(number):
        if current is not None:
            missing = [words for key, words in (("delay", "path type"), ("corner", "corner"))
                       if key not in current]
            raise ReportError(f"{path}: the path that starts on line {current['line']} has no "
                              f"{' or '.join(missing) or 'slack'} before line {number}")

    lines = read_lines(path)
    for number, line in enumerate(lines, 1):
        if line.startswith("Startpoint:"):
            incomplete(number)
            current = {"line": number}
        elif "No paths found" in line:
            raise ReportError(f"{path}: line {number} has no timed path")
        elif line.startswith("Path Type:"):
            match = PATH_TYPE.fullmatch(line)
            if current is None or not match or match.group(1) not in worst:
                raise ReportError(f"{path}: line {number} does not parse: {line.strip()!r}")
            current["delay"] = match.group(1)
        elif line.startswith("Corner:"):
            match = CORNER.fullmatch(line)
            if current is None or not match:
                raise ReportError(f"{path}: line {number} does not parse: {line.strip()!r}")
            if match.group(1) not in corners:
                raise ReportError(f"{path}: line {number} names corner {match.group(1)!r}, "
                                  f"expected one of {' '.join(corners)}")
            current["corner"] = match.group(1)
        elif "slack" in line:
            match = SLACK.fullmatch(line)
            if current is None or not match:
                raise ReportError(f"{path}: line {number} does not parse: {line.strip()!r}")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{path}: line {number} calls slack {slack} {match.group(2)}")
            if "delay" not in current or "corner" not in current:
                incomplete(number)
            table = worst[current["delay"]]
            corner = current["corner"]
            table[corner] = min(slack, table.get(corner, slack))
            current = None
    incomplete(len(lines) + 1)

    for delay, table in worst.items():
        absent = [corner for corner in corners if corner not in table]
        if absent:
            raise ReportError(f"{path}: no {delay} path at corner {' '.join(absent)}")
    return worst


def route_violations(path):
    count = 0
    expected = None
    for number, line in enumerate(read_lines(path), 1):
        if expected is None and VIOLATION.fullmatch(line):
            count += 1
            expected = SOURCES
        elif expected is not None and expected.fullmatch(line):
            expected = BOX if expected is SOURCES else None
        elif expected is None and not line.strip():
            continue
        else:
            raise ReportError(f"{path}: line {number} does not parse: {line.strip()!r}")
    if expected is not None:
        raise ReportError(f"{path}: the last violation is cut short")
    return count


def electrical_violations(path):
    counts = {}
    for number, line in enumerate(read_lines(path), 1):
        for figure, label in COUNTS.items():
            if line.startswith(label):
                match = re.fullmatch(re.escape(label) + r" (\d+)\s*", line)
                if not match or figure in counts:
                    raise ReportError(f"{path}: line {number} does not parse: {line.strip()!r}")
                counts[figure] = int(match.group(1))
    absent = [label for figure, label in COUNTS.items() if figure not in counts]
    if absent:
        raise ReportError(f"{path}: no line {', '.join(repr(label) for label in absent)}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m aster.flow",
        description="Read the worst slacks, the routing violations and the slew, capacitance "
        "and fanout violations from the flow's reports.")
    parser.add_argument("reports", help="the flow's reports folder")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.reports)
    try:
        worst = worst_slacks(folder / TIMING_REPORT)
        violations = route_violations(folder / ROUTE_REPORT)
        counts = electrical_violations(folder / FINAL_REPORT)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {min(worst['max'].values()):.3f}")
    print(f"hold_slack_ns = {min(worst['min'].values()):.3f}")
    print(f"route_violations = {violations}")
    for figure in COUNTS:
        print(f"{figure} = {counts[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
