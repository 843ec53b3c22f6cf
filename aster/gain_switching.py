import argparse
import re
import sys
from pathlib import Path

import numpy as np

from aster.records import RecordError, add_record_options, grid, run_status, run_time

STATES = {"0": ("1.9 GHz", 1.9e9), "1": ("5.2 GHz", 5.2e9)}
RUN = re.compile(r"^(?P<corner>.+)_high_band_(?P<high>[01])(?:\.0)?$")
# a step counts as settled once the output stays within this much of its final level
SETTLED_DB = 0.5
# the final level is the mean over the last part of each dwell
FINAL_SECONDS = 8e-9


def read_record(path):
    """Time, RFOUT, the two GAIN drives and CASC from the testbench's wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if table.shape[1] != 8 or len(table) < 100:
        raise RecordError(f"{path}: expected four time and value pairs in at least 100 rows")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: the time goes back")
    return time, table[:, 1], table[:, 3], table[:, 5], table[:, 7]


def codes(gain1, gain0, threshold):
    return [f"{int(high)}{int(low)}" for high, low in zip(gain1 > threshold, gain0 > threshold)]


def steps(time, gain1, gain0):
    """Each change of the GAIN code as its time and the codes before and after."""
    threshold = max(gain1.max(), gain0.max()) / 2
    if threshold <= 0:
        raise RecordError("GAIN never rises, so no step can be found")
    code = codes(gain1, gain0, threshold)
    found = []
    for index in range(1, len(code)):
        if code[index] != code[index - 1]:
            found.append((time[index], code[index - 1], code[index]))
    return found


def periods(time, frequency, *signals):
    """Start of each whole RF period, and the half peak-to-peak and the mean of each signal in it."""
    period = 1 / frequency
    starts = np.arange(time[0], time[-1] - period, period)
    first = np.searchsorted(time, starts, side="left")
    last = np.searchsorted(time, starts + period, side="left")
    short = np.nonzero(last - first < 4)[0]
    if len(short):
        raise RecordError(f"fewer than four points in the period from {starts[short[0]] * 1e9:.3f} ns")
    measured = []
    for values in signals:
        pieces = [values[low:high] for low, high in zip(first, last)]
        measured.append((np.array([(piece.max() - piece.min()) / 2 for piece in pieces]),
                         np.array([piece.mean() for piece in pieces])))
    return starts, measured


def switching(time, output, gain1, gain0, casc, frequency):
    """For each GAIN step: its time, codes, the change of the output in dB, the time to settle within
    SETTLED_DB of the new level, and the lowest and highest period mean of CASC during the dwell against
    its level before the first step."""
    found = steps(time, gain1, gain0)
    if not found:
        raise RecordError("GAIN never changes")
    starts, ((amplitude, _), (_, casc_mean)) = periods(time, frequency, output, casc)
    period = 1 / frequency
    before = (starts >= found[0][0] - FINAL_SECONDS - period) & (starts + period <= found[0][0])
    if not before.any():
        raise RecordError("no whole period before the first step")
    rest = casc_mean[before].mean()
    level = amplitude[before].mean()
    results = []
    for index, (at, old, new) in enumerate(found):
        end = found[index + 1][0] if index + 1 < len(found) else time[-1]
        final = (starts >= end - FINAL_SECONDS - period) & (starts + period <= end)
        dwell = (starts + period > at) & (starts + period <= end)
        if not final.any() or not dwell.any():
            raise RecordError(f"the step at {at * 1e9:.2f} ns has no whole period after it")
        settled = amplitude[final].mean()
        error = np.abs(20 * np.log10(amplitude[dwell] / settled))
        outside = np.nonzero(error > SETTLED_DB)[0]
        settle = starts[dwell][outside[-1]] + period - at if len(outside) else 0.0
        results.append({"time": at, "from": old, "to": new, "change_db": 20 * np.log10(settled / level),
                        "settle_s": settle, "casc_low_v": casc_mean[dwell].min() - rest,
                        "casc_high_v": casc_mean[dwell].max() - rest})
        level = settled
    return rest, results


def runs(folder):
    found = {}
    for record in Path(folder).glob("spec/gain_switching/*/gain_switching.dat"):
        match = RUN.match(record.parent.name)
        if match:
            found[match["corner"], match["high"]] = record
    return found


def table(folder, corners):
    rows, broken = [], []
    records = runs(folder)
    for corner in corners:
        for high, (state, frequency) in STATES.items():
            record = records.get((corner, high))
            try:
                if record is None:
                    raise RecordError("no run folder")
                rest, results = switching(*read_record(record), frequency)
            except RecordError as error:
                broken.append((corner, state, str(error)))
                continue
            rows += [(corner, state, rest, result) for result in results]
    return rows, broken


def millivolts(volts):
    return f"{round(volts * 1e3) + 0:+d}"


def cells(corner, state, rest, result):
    return [corner, state, f"{result['from']} to {result['to']}", f"{result['settle_s'] * 1e9:.1f}", f"{rest:.3f}", f"{millivolts(result['casc_low_v'])}",
            f"{millivolts(result['casc_high_v'])}"]


def document(rows, broken, corners, command, commit, seconds, status):
    header = ["Corner", "State", "GAIN", "Settles (ns)", "CASC (V)", "Low (mV)", "High (mV)"]
    body = [cells(*row) for row in rows]
    worst = max((result["settle_s"] for *_, result in rows), default=None)
    lowest = min((result["casc_low_v"] for *_, result in rows), default=None)
    highest = max((result["casc_high_v"] for *_, result in rows), default=None)
    summary = []
    if worst is not None:
        summary.append(f"The slowest step settles in {worst * 1e9:.1f} ns. The period mean of CASC stays within "
                       f"{millivolts(lowest)} and {millivolts(highest)} mV of its level before the first step.")
    if broken:
        summary += ["", "The following runs gave no figures.", ""]
        summary += [f"- {corner}, {state}: {cause}" for corner, state, cause in broken]
    if status:
        summary += ["", f"signoff sim ended with {status}."]
    lines = [
        "Gain switching",
        "==============",
        "",
        "This document is written by ``make gain-switching`` (aster/gain_switching.py). Edit the generator, not "
        "this file.",
        "",
        "The gain_switching testbench holds a -30 dBm tone at the band centre in the 1.9 and 5.2 GHz states and "
        "moves GAIN through every single step, 00, 01, 11, 10 and back to 00, one step every 40 ns in normal "
        "mode. For each step the reader takes the output's half peak-to-peak in every RF period and gives the "
        "time after the GAIN edge at which it last lies more than "
        f"{SETTLED_DB:g} dB from its level over the last {FINAL_SECONDS * 1e9:g} ns of the dwell, and the lowest "
        "and highest mean of CASC over one period during the dwell against its level before the first step. "
        "lna_gm, lna_cascode_bank and lna_buffer are extracted and the other blocks are on the schematic. The "
        "testbench integrates with gear at the function testbench's 16 ps bound, which damps the tanks and reads "
        "the output up to 2 dB low at 5.2 GHz, so the attenuation of each step is the gain_steps testbench's and "
        "not read here.",
        "",
        "Running",
        "-------",
        "",
        f"``make gain-switching`` runs ``{command}``, keeps the run folders in build/gain_switching/run, and then "
        "writes this document.",
        "",
        "Results",
        "-------",
        "",
        f"One run on commit {commit} at {', '.join(corners)}, which took {seconds}.",
        "",
        *grid(header, body),
        "",
        *summary,
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of the RF output and CASC after each GAIN step.")
    parser.add_argument("folder", help="the signoff run folder of the gain_switching bench")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    add_record_options(parser)
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    rows, broken = table(arguments.folder, corners)
    print("corner state gain settle_ns casc_v casc_low_mv casc_high_mv")
    for row in rows:
        print(" ".join(cell.replace(" ", "") for cell in cells(*row)))
    for corner, state, cause in broken:
        print(f"no figures: {corner} {state}: {cause}")
    status = run_status(arguments)
    if arguments.document:
        Path(arguments.document).write_text(document(rows, broken, corners, arguments.command, arguments.commit,
                                                     run_time(arguments), status))
    return 1 if broken or status else 0


if __name__ == "__main__":
    sys.exit(main())
