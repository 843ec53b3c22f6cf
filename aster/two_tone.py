import argparse
import sys
from pathlib import Path

from aster.records import RecordError, read_figures


def read_run(folder, corner, band, level):
    """Figures of one run of the 1 MHz two-tone, or the reason it has none."""
    stem = folder / f"{corner}_{band}_{level}"
    if (folder / f"{stem.name}.failed").exists():
        return None, f"failed, see {stem}.log"
    log = stem / "command.log"
    wanted = (f"iip3_{band}_dbm", f"iip3_{band}_transistor_dbm", f"iip3_{band}_transistor_tones_dbm",
              f"tone_{band}_transistor_out_dbm", f"im3_{band}_transistor_out_dbm")
    try:
        figures = read_figures(log, wanted)
    except RecordError as error:
        return None, f"{log}: {error}"
    return [figures[name] for name in wanted], None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the 1 MHz two-tone runs and the IM3 slope between their levels.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("runs", nargs="+", help="CORNER:BAND:LEVEL, the level in dBm below zero")
    arguments = parser.parse_args(argv)
    rows, failures, results = [], [], {}
    for run in arguments.runs:
        corner, band, level = run.split(":")
        figures, reason = read_run(arguments.folder, corner, band, level)
        if reason:
            failures.append(f"{corner} {band} -{level} dBm: {reason}")
            continue
        results[corner, band, -int(level)] = figures
        model, transistor, tones, tone_out, im3_out = figures
        rows.append((corner, band, f"-{level}", f"{model:.2f}", f"{transistor:.2f}", f"{model - transistor:.2f}",
                     f"{tones:.2f}", f"{tone_out:.2f}", f"{im3_out:.2f}"))
    header = ("corner", "band", "tone_dbm", "model_dbm", "transistor_dbm", "difference_db", "transistor_tones_dbm",
              "tone_out_dbm", "im3_out_dbm")
    print_table(header, rows)

    slopes = []
    for corner, band in sorted({(corner, band) for corner, band, _ in results}):
        levels = sorted(level for key_corner, key_band, level in results if (key_corner, key_band) == (corner, band))
        if len(levels) < 2:
            continue
        low, high = results[corner, band, levels[0]], results[corner, band, levels[-1]]
        span = levels[-1] - levels[0]
        slopes.append((corner, band, f"{levels[0]} to {levels[-1]}", f"{(high[3] - low[3]) / span:.2f}",
                       f"{(high[4] - low[4]) / span:.2f}", f"{high[1] - low[1]:.2f}"))
    if slopes:
        print()
        print_table(("corner", "band", "tones_dbm", "tone_slope", "im3_slope", "iip3_change_db"), slopes)
    for failure in failures:
        print(f"missing: {failure}")
    return 1 if failures else 0


def print_table(header, rows):
    widths = [max(len(str(row[column])) for row in (header, *rows)) for column in range(len(header))]
    for row in (header, *rows):
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())


if __name__ == "__main__":
    sys.exit(main())
