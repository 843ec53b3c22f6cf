import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from aster import function

ROOT = pathlib.Path(__file__).resolve().parents[1]

# band frequencies scaled down a hundred times keep the record to a few thousand rows
SLOW = {"1g9": 19e6, "2g4": 24e6, "3g5": 35e6, "5g2": 52e6}
VDD = 1.2
START = 20e-9
FIRST = 120e-9
DWELL = 650e-9
TONE = 450e-9
TAU = 20e-9
DRIVE = 0.02
GAINS = (14.0, 13.0, 12.0, 11.0)
RISES = (10.0, 12.0, 9.0, 7.0)


def ramp(time, at):
    return np.clip((time - at) / 1e-9, 0.0, 1.0)


def record(path, gains=GAINS, steps=4, tone=TONE, columns=12):
    rows = int((FIRST + 4 * DWELL) / 0.9e-9)
    time = np.cumsum(np.where(np.arange(rows) % 2, 1.1e-9, 0.7e-9)) - 0.7e-9
    starts = FIRST + DWELL * np.arange(4)
    rst_n = VDD * ramp(time, START)
    step = sum(VDD * (ramp(time, at) - ramp(time, at + 100e-9)) for at in starts[:steps])
    gate = np.zeros_like(time)
    tone_wave = np.zeros_like(time)
    rfout = np.full_like(time, 0.01)
    target = np.full_like(time, 0.4)
    for at, band, gain, rise in zip(starts, function.SEQUENCE, gains, RISES):
        on = ramp(time, at) - ramp(time, at + tone)
        phase = 2 * np.pi * SLOW[band] * time
        gate += on
        tone_wave += on * DRIVE * np.sin(phase + 0.3)
        rfout += on * DRIVE / 2 * 10 ** (gain / 20) * np.sin(phase + 1.1)
        target += on * rise * 1e-3
    test_out = np.empty_like(time)
    test_out[0] = target[0]
    decay = np.exp(-np.diff(time) / TAU)
    for row in range(1, rows):
        test_out[row] = target[row] + (test_out[row - 1] - target[row]) * decay[row - 1]
    values = (test_out, rfout, tone_wave, step, rst_n, gate)
    table = np.column_stack([column for value in values for column in (time, value)])
    np.savetxt(path, table[:, :columns], fmt="%.12e")
    return path


def run(argv, capsys):
    code = function.main([str(argument) for argument in argv], frequencies=SLOW)
    output, errors = capsys.readouterr()
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, errors


def test_tone_amplitude_fits_one_band():
    time = np.arange(0, 100e-9, 5e-12)
    wave = 0.3 + 0.05 * np.sin(2 * np.pi * 5.2e9 * time + 0.7) + 0.04 * np.cos(2 * np.pi * 3.5e9 * time)
    assert function.tone_amplitude(time, wave, 5.2e9) == pytest.approx(0.05, rel=0.01)


def exponential(sign, tau=40e-9, length=500e-9):
    time = np.arange(0, length, 5e-12)
    return time, 0.5 + sign * 0.02 * (1 - np.exp(-time / tau))


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_exponential(sign):
    time, wave = exponential(sign)
    settle, drifting = function.settling_time(time, wave, 0.0, time[-1])
    assert not drifting
    assert settle == pytest.approx(40e-9 * math.log(40), abs=2e-9)


def test_settling_time_still_drifting():
    time = np.arange(0, 450e-9, 5e-12)
    wave = 0.5 + 0.02 * time / time[-1]
    settle, drifting = function.settling_time(time, wave, 10e-9, time[-1])
    assert drifting
    assert settle == pytest.approx(time[-1] - 10e-9)


def test_slow_bias_is_not_settled_within_window():
    # a bias 0.9 V short with a 100 ns time constant is still 0.15 V short at 180 ns
    time = np.arange(0, 420e-9, 5e-12)
    wave = 0.9 * (1 - np.exp(-time / 100e-9))
    settle, drifting = function.settling_time(time, wave, 0.0, time[-1])
    assert drifting
    assert settle > 200e-9


def test_edges_counts_rising_only():
    time = np.arange(0, 100e-9, 0.5e-9)
    pulse = VDD * (ramp(time, 20e-9) - ramp(time, 60e-9))
    assert function.edges(time, pulse, VDD / 2) == pytest.approx([20.5e-9])
    assert function.edges(time, VDD - pulse, VDD / 2) == pytest.approx([60.5e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_extremes(order):
    dwells = [function.Dwell(0, "1g9", 15.0, 3.0, 90.0, False),
              function.Dwell(1, "2g4", 15.0, 9.0, 160.0, False)][::order]
    results = function.summary(dwells)
    assert results == {"bands_ok": 1, "rise_min_mv": 3.0, "settle_max_ns": 160.0}


def test_record_end_to_end(tmp_path, capsys):
    code, figures, errors = run([record(tmp_path / "function.dat")], capsys)
    assert code == 0, errors
    for index, band in enumerate(function.SEQUENCE, 1):
        assert figures[f"gain_{band}_{index}_db"] == pytest.approx(GAINS[index - 1], abs=0.05)
        assert figures[f"rise_{band}_{index}_mv"] == pytest.approx(RISES[index - 1], abs=0.02)
    assert figures["bands_ok"] == 4
    assert figures["rise_min_mv"] == pytest.approx(min(RISES), abs=0.02)
    assert figures["settle_max_ns"] == pytest.approx(TAU * 1e9 * math.log(max(RISES) / 0.5), abs=2)


def test_band_must_work_in_every_dwell(tmp_path, capsys):
    code, figures, _ = run([record(tmp_path / "function.dat", gains=GAINS[:3] + (9.0,))], capsys)
    assert code == 0
    assert figures["bands_ok"] == 3


def rewrite(path, change):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = change(lines[len(lines) // 2])
    path.write_text("\n".join(lines) + "\n")
    return path


def test_repeated_time_is_read_once(tmp_path, capsys):
    _, plain, _ = run([record(tmp_path / "plain.dat")], capsys)
    code, repeated, errors = run(
        [rewrite(record(tmp_path / "repeated.dat"), lambda line: f"{line}\n{line}")], capsys)
    assert code == 0, errors
    assert repeated == plain


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "No such file"),
    (lambda path: rewrite(record(path), lambda line: line.replace("e", "x", 1)), "does not parse"),
    (lambda path: rewrite(record(path), lambda line: " ".join(line.split()[:10])), "the first row 12"),
    (lambda path: rewrite(record(path), lambda line: " ".join(line.split()[:11] + ["nan"])), "NaN"),
    (lambda path: record(path, columns=11), "odd number of columns"),
    (lambda path: record(path, steps=3), "step 3 times"),
    (lambda path: record(path, tone=300e-9), "shorter than 400 ns"),
    (lambda path: rewrite(record(path), lambda line: " ".join(
        "0" if column % 2 == 0 else field for column, field in enumerate(line.split()))), "time goes back"),
], ids=["missing", "garbled", "ragged", "nan", "odd_columns", "four_edges", "short_tone", "time_back"])
def test_bad_record_fails(tmp_path, capsys, make, message):
    code, figures, errors = run([make(tmp_path / "function.dat")], capsys)
    assert code != 0 and not figures
    assert message in errors


def test_command_line_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "aster.function", str(tmp_path / "none.dat")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "function:" in done.stderr and not done.stdout
