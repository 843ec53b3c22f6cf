import math
import re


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
