import argparse
import math
import sys
import warnings
from typing import NamedTuple

import numpy as np

NODES = ("test_out", "rfout", "tone", "step", "rst_n", "gate")
FREQUENCIES = {"1g9": 1.9e9, "2g4": 2.4e9, "3g5": 3.5e9, "5g2": 5.2e9}
SEQUENCE = ("2g4", "3g5", "5g2", "1g9")

GAIN_MIN_DB = 10.0
RISE_MIN_MV = 4.0

GRID_STEP = 5e-12
SMOOTH_WIDTH = 2e-9
SETTLE_BAND = 0.5e-3
LEVEL_WINDOW = 50e-9
FIT_WINDOW = 100e-9
TONE_MIN = 400e-9
GATE_THRESHOLD = 0.5
GATE_LATE = 1e-9
TONE_FLOOR = 1e-6


class MeasurementError(ValueError):
    pass


class Window(NamedTuple):
    index: int
    band: str
    edge: float
    tone_end: float
    off_end: float


class Dwell(NamedTuple):
    index: int
    band: str
    gain_db: float
    rise_mv: float
    settle_ns: float
    drifting: bool


def parse(path):
    try:
        with open(path) as handle, warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(handle, comments=None, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise MeasurementError(f"{path}: {fault(path) or error}") from None
    rows, columns = data.shape
    if rows < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    if columns % 2:
        raise MeasurementError(f"{path}: odd number of columns ({columns})")
    if columns != 2 * len(NODES):
        raise MeasurementError(
            f"{path}: {columns} columns, expected {2 * len(NODES)} for {' '.join(NODES)}")
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasurementError(f"{path}: NaN or infinite value in row {bad[0] + 1}")
    time = data[:, 0]
    if not (data[:, 0::2] == time[:, None]).all():
        raise MeasurementError(f"{path}: the time columns disagree")
    step = np.diff(time)
    back = np.flatnonzero(step < 0)
    if back.size:
        raise MeasurementError(f"{path}: time goes back at row {back[0] + 2}")
    # a step taken just after a breakpoint can print the same time as the one before it, keep the later row
    kept = np.append(step > 0, True)
    return time[kept], {node: data[kept, 2 * column + 1] for column, node in enumerate(NODES)}


def fault(path):
    # find the offending line again, because loadtxt's message points at its own options
    width = None
    with open(path, errors="replace") as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                [float(field) for field in fields]
            except ValueError:
                return f"line {number} does not parse: {line.strip()[:60]!r}"
            if len(fields) % 2:
                return f"line {number} has an odd number of columns ({len(fields)})"
            if width is None:
                width = len(fields)
            elif len(fields) != width:
                return f"line {number} has {len(fields)} columns, the first row {width}"
    return None


def resample(time, values, step=GRID_STEP):
    count = int(math.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def smooth(values, step, width=SMOOTH_WIDTH):
    # centred boxcar, shortened at both ends of the record
    length = max(1, int(round(width / step)))
    total = np.concatenate(([0.0], np.cumsum(values)))
    index = np.arange(values.size)
    low = np.clip(index - length // 2, 0, values.size)
    high = np.clip(index - length // 2 + length, 0, values.size)
    return (total[high] - total[low]) / (high - low)


def crossings(time, values, threshold):
    above = values >= threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[index], values[index + 1]
    at = time[index] + (threshold - before) * (time[index + 1] - time[index]) / (after - before)
    return at, above[index + 1]


def edges(time, values, threshold):
    at, rising = crossings(time, values, threshold)
    return at[rising]


def pulses(time, values, threshold):
    at, rising = crossings(time, values, threshold)
    starts = list(at[rising])
    ends = list(at[~rising])
    if values[0] >= threshold:
        starts.insert(0, time[0])
    if len(ends) < len(starts):
        ends.append(math.inf)
    return list(zip(starts, ends))


def windows(time, step, rst_n, gate, vdd=None):
    swing = float(np.max(step)) if vdd is None else vdd
    if not swing > 0:
        raise MeasurementError("step never rises above 0 V, so there is no logic threshold")
    threshold = swing / 2
    reset = edges(time, rst_n, threshold)
    steps = edges(time, step, threshold)
    if reset.size != 1 or steps.size != len(SEQUENCE):
        raise MeasurementError(
            f"rst_n rises {reset.size} times and step {steps.size} times through {threshold:.3f} V, "
            f"expected once and {len(SEQUENCE)} times")
    if steps[0] <= reset[0]:
        raise MeasurementError("a rising edge of step comes before rst_n rises")
    ends = np.append(steps[1:], time[-1])
    tones = pulses(time, gate, GATE_THRESHOLD)
    result = []
    for index, (start, end) in enumerate(zip(steps, ends), 1):
        tone = [(rise, fall) for rise, fall in tones if rise <= start + GATE_LATE and fall > start]
        if not tone:
            raise MeasurementError(f"dwell {index}: the gate is not high at its edge, no tone window")
        tone_end = tone[0][1]
        if tone_end >= end:
            raise MeasurementError(f"dwell {index}: the tone stays on to the dwell's end, no tone-off part")
        if tone_end - start < TONE_MIN:
            raise MeasurementError(
                f"dwell {index}: tone window of {(tone_end - start) * 1e9:.1f} ns, "
                f"shorter than {TONE_MIN * 1e9:.0f} ns")
        off_end = min([end] + [rise for rise, _ in tones if tone_end < rise < end])
        if off_end - tone_end < LEVEL_WINDOW:
            raise MeasurementError(
                f"dwell {index}: tone-off part of {(off_end - tone_end) * 1e9:.1f} ns, "
                f"shorter than the {LEVEL_WINDOW * 1e9:.0f} ns level window")
        result.append(Window(index, SEQUENCE[index - 1], float(start), float(tone_end), float(off_end)))
    return result


def span(grid, start, stop):
    return slice(np.searchsorted(grid, start, "left"), np.searchsorted(grid, stop, "right"))


def level(grid, values, stop, width=LEVEL_WINDOW):
    return float(np.mean(values[span(grid, stop - width, stop)]))


def tone_amplitude(time, values, frequency):
    phase = 2 * np.pi * frequency * (time - time[0])
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def settling_time(grid, values, start, stop):
    part = span(grid, start, stop)
    time = grid[part]
    smoothed = smooth(values[part], grid[1] - grid[0])
    final = level(grid, values, stop)
    excess = np.abs(smoothed - final) - SETTLE_BAND
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0, False
    last = outside[-1]
    if time[last] >= stop - LEVEL_WINDOW:
        return stop - start, True
    # band crossing between the last sample outside and the first inside
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start), False


def measure(grid, test_out, rfout, tone, window, frequency):
    rise = level(grid, test_out, window.tone_end) - level(grid, test_out, window.off_end)
    settle, drifting = settling_time(grid, test_out, window.edge, window.tone_end)
    fit = span(grid, window.tone_end - FIT_WINDOW, window.tone_end)
    drive = tone_amplitude(grid[fit], tone[fit], frequency)
    output = tone_amplitude(grid[fit], rfout[fit], frequency)
    if drive < TONE_FLOOR:
        raise MeasurementError(f"dwell {window.index}: no tone on the tone node ({drive:.3g} V)")
    if output <= 0:
        raise MeasurementError(f"dwell {window.index}: no signal on rfout")
    gain = 20 * math.log10(2 * output / drive)
    return Dwell(window.index, window.band, gain, rise * 1e3, settle * 1e9, drifting)


def works(dwell):
    return dwell.gain_db >= GAIN_MIN_DB and dwell.rise_mv >= RISE_MIN_MV


def summary(dwells):
    bands = {dwell.band for dwell in dwells}
    return {
        "bands_ok": sum(all(works(dwell) for dwell in dwells if dwell.band == band) for band in bands),
        "rise_min_mv": min(dwell.rise_mv for dwell in dwells),
        "settle_max_ns": max(dwell.settle_ns for dwell in dwells),
    }


def evaluate(path, vdd=None, frequencies=FREQUENCIES):
    time, nodes = parse(path)
    spans = windows(time, nodes["step"], nodes["rst_n"], nodes["gate"], vdd)
    grid, test_out = resample(time, nodes["test_out"])
    _, rfout = resample(time, nodes["rfout"])
    _, tone = resample(time, nodes["tone"])
    return [measure(grid, test_out, rfout, tone, window, frequencies[window.band])
            for window in spans]


def main(argv=None, frequencies=FREQUENCIES):
    parser = argparse.ArgumentParser(
        prog="python3 -m aster.function",
        description="Measure gain, detector rise and settling per dwell of the function testbench.")
    parser.add_argument("file", help="wrdata output of the function testbench")
    parser.add_argument("--vdd", type=float, help="logic supply in V, default the highest value on step")
    args = parser.parse_args(argv)
    try:
        if args.vdd is not None and not args.vdd > 0:
            raise MeasurementError(f"--vdd must be positive, not {args.vdd}")
        dwells = evaluate(args.file, args.vdd, frequencies)
    except MeasurementError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    for dwell in dwells:
        name = f"{dwell.band}_{dwell.index}"
        if dwell.drifting:
            print(f"note: test_out still drifting at the end of dwell {dwell.index}, "
                  f"settle_{name}_ns is the whole tone window")
        print(f"gain_{name}_db = {dwell.gain_db:.3f}")
        print(f"rise_{name}_mv = {dwell.rise_mv:.3f}")
        print(f"settle_{name}_ns = {dwell.settle_ns:.3f}")
    results = summary(dwells)
    print(f"bands_ok = {results['bands_ok']}")
    print(f"rise_min_mv = {results['rise_min_mv']:.3f}")
    print(f"settle_max_ns = {results['settle_max_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
