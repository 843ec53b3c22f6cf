import math
import re
from pathlib import Path


class RecordError(ValueError):
    pass


def read_figures(log, names):
    """The last printed value of each name in a run log, as "name = value"."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"no run log: {error.strerror}") from None
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if not found:
            raise RecordError(f"prints no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise RecordError(f"{name} = {found[-1]} does not parse") from None
        if not math.isfinite(values[name]):
            raise RecordError(f"{name} = {found[-1]}")
    return values


def grid(header, body):
    """A reStructuredText simple table."""
    widths = [max(len(cells[column]) for cells in (header, *body)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return lines


def read_seconds(path):
    """The wall time that /usr/bin/time -f '%e' wrote, after any line it adds on a failed command."""
    lines = path.read_text().split("\n")
    for line in reversed(lines):
        try:
            return float(line.strip())
        except ValueError:
            continue
    raise RecordError(f"{path} holds no time")


def add_record_options(parser):
    parser.add_argument("--document", help="write the record here")
    parser.add_argument("--command", default="", help="the command that made the runs")
    parser.add_argument("--commit", default="", help="the commit that the runs simulated")
    parser.add_argument("--time", help="a file holding the run's wall time in seconds")
    parser.add_argument("--status", help="a file holding the run's exit status")


def run_time(arguments):
    if arguments.time and Path(arguments.time).exists():
        return f"{read_seconds(Path(arguments.time)):.0f} s"
    return "an unrecorded time"


def run_status(arguments):
    """None for a run that exited with 0 or left no status, else the exit status in words."""
    if arguments.status and Path(arguments.status).exists():
        code = Path(arguments.status).read_text().strip()
        return None if code == "0" else f"exit status {code}"
    return None
