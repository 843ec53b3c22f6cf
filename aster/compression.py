import argparse
import re
import sys
from pathlib import Path

from aster.records import RecordError, add_record_options, grid, read_figures, run_status, run_time

FIGURES = ("source_dbm", "out_dbm", "gain_db")
RUN = re.compile(r"^(?P<corner>.+)_tone_dbm_(?P<level>-?[0-9.]+)$")
BANDS = {"1g9": "1.9 GHz", "2g4": "2.4 GHz", "3g5": "3.5 GHz", "5g2": "5.2 GHz"}


def sweeps(folder, benches, corners, levels):
    """each band's and corner's figures by tone level, and the levels whose run failed or is missing"""
    logs = {}
    for log in Path(folder).glob("spec/*/*/run.log"):
        match = RUN.match(log.parent.name)
        if match:
            logs[log.parent.parent.name, match["corner"], float(match["level"])] = log
    result = {}
    for corner in corners:
        for bench in benches:
            sweep, failed = [], []
            for level in levels:
                log = logs.get((bench, corner, level))
                if log is None:
                    failed.append((level, "no run folder"))
                    continue
                try:
                    sweep.append((level, read_figures(log, FIGURES)))
                except RecordError as error:
                    failed.append((level, str(error)))
            result[bench, corner] = sweep, failed
    return result


def compression_point(sweep, drop=1.0):
    """input level at which the gain has fallen by drop from the lowest level's, interpolated in dB"""
    small = sweep[0][1]["gain_db"]
    previous = None
    for level, values in sweep:
        fall = small - values["gain_db"]
        if fall >= drop:
            if previous is None:
                return None
            low, low_fall = previous
            return low + (level - low) * (drop - low_fall) / (fall - low_fall)
        previous = level, fall
    return None


def rows(results, levels):
    table, failures = [], []
    for (bench, corner), (sweep, failed) in results.items():
        band = bench.removeprefix("compression_")
        failures += [(corner, band, level, cause) for level, cause in failed]
        gain = point = saturated = None
        # A point read next to a failed level is not trusted, and nor is one without the lowest level.
        if sweep and sweep[0][0] == levels[0]:
            gain = sweep[0][1]["gain_db"]
            point = compression_point(sweep)
            if point is not None and any(abs(level - point) <= 3 for level, _ in failed):
                point = None
        if sweep:
            saturated = max(values["out_dbm"] for _, values in sweep)
        table.append((corner, band, gain, point, None if point is None else point + gain - 1, saturated))
    return table, failures


def figure(value):
    return "-" if value is None else f"{value:.2f}"


def text_table(table):
    lines = ["corner band gain_db input_p1db_dbm output_p1db_dbm saturated_dbm"]
    for corner, band, gain, point, output, saturated in table:
        lines.append(f"{corner} {band} {figure(gain)} {figure(point)} {figure(output)} {figure(saturated)}")
    return "\n".join(lines)


def document(table, failures, levels, command, commit, seconds, status):
    cells = ["Corner", "Band", "Gain (dB)", "Input P1dB (dBm)", "Output P1dB (dBm)", "Saturated output (dBm)"]
    body = []
    for corner, band, gain, point, output, saturated in table:
        body.append([corner, BANDS.get(band, band), figure(gain), figure(point), figure(output), figure(saturated)])
    table_lines = grid(cells, body)
    listed = ", ".join(f"{level:g}" for level in levels)
    if failures:
        failed = ["The following runs failed, and no point is read within 3 dB of a failed level.", ""]
        failed += [f"- {corner}, {BANDS.get(band, band)}, {level:g} dBm: {cause}" for corner, band, level, cause in failures]
    else:
        failed = ["No run failed."]
    if status:
        failed += ["", f"signoff sim ended with: {status}"]
    lines = [
        "Compression",
        "===========",
        "",
        "This document is written by ``make compression`` (aster/compression.py). Edit the generator, not this file.",
        "",
        "Each band is driven with a single tone at its centre from a 50 ohm source into a 50 ohm load, and the "
        "tone's available power is stepped. The testbenches benches/compression_*.sp run aster_bank with "
        "lna_gm, lna_cascode_bank and lna_buffer extracted and the other blocks on the schematic. Each run settles "
        "for 15 ns and then reads the fundamental at RFOUT over 20 periods.",
        "",
        "The gain is the transducer gain at the lowest level. The input P1dB is the level at which the gain has "
        "fallen by 1 dB from it, interpolated between the two levels around it, and the output P1dB is the output "
        "power there. The saturated output is the highest output power over the sweep. A dash stands for a point "
        "that the sweep does not reach or that no run gives.",
        "",
        "Running",
        "-------",
        "",
        f"``make compression`` runs ``{command}``, keeps the run folders in build/compression/run, and then writes "
        "this document. ``make compression-table`` prints the table again from the kept folders.",
        "",
        "Results",
        "-------",
        "",
        f"One run on commit {commit}, at tone levels of {listed} dBm, which took {seconds}.",
        "",
        *table_lines,
        "",
        *failed,
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input P1dB and saturated output from a swept single-tone run.")
    parser.add_argument("folder", help="the signoff run folder of the compression benches")
    parser.add_argument("--benches", required=True, help="bench names, with commas between them")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--levels", required=True, help="tone levels in dBm, with commas between them")
    add_record_options(parser)
    arguments = parser.parse_args(argv)
    try:
        levels = sorted(float(level) for level in arguments.levels.split(","))
    except ValueError:
        print(f"compression: levels {arguments.levels} do not parse", file=sys.stderr)
        return 1
    results = sweeps(arguments.folder, arguments.benches.split(","), arguments.corners.split(","), levels)
    table, failures = rows(results, levels)
    print(text_table(table))
    for corner, band, level, cause in failures:
        print(f"failed: {corner} {band} {level:g} dBm: {cause}")
    if arguments.document:
        Path(arguments.document).write_text(document(table, failures, levels, arguments.command, arguments.commit,
                                                     run_time(arguments), run_status(arguments)))
    return 1 if failures or any(row[3] is None for row in table) else 0


if __name__ == "__main__":
    sys.exit(main())
