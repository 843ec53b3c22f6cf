import math
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias_loop.sp"

RO = 1e3
RL = 500.0
POLE_LOAD = 1e6
POLE_AMPLIFIER = 20e6
R_AMPLIFIER = 1e3


def measurement():
    """The loop gain lines of the bias_loop testbench, from its injection comment to the next blank line."""
    lines = BENCH.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("* Middlebrook"))
    end = next(i for i in range(start, len(lines)) if not lines[i].strip())
    return "\n".join(lines[start:end])


def toy_deck(gain, current_injection=True):
    r_parallel = RO * RL / (RO + RL)
    c_load = 1 / (2 * math.pi * POLE_LOAD * r_parallel)
    c_amplifier = 1 / (2 * math.pi * POLE_AMPLIFIER * R_AMPLIFIER)
    current = "vinject_i gm_i drive_i dc 0 ac 0\niinject_i 0 gm_i dc 0 ac 1\n" if current_injection else ""
    return f"""two-pole loop with a known return ratio
.subckt toy DRIVE GM
eamp x1 0 GM 0 {-gain}
ramp x1 x2 {R_AMPLIFIER}
camp x2 0 {c_amplifier}
ebuffer x3 0 x2 0 1
ro x3 DRIVE {RO}
rl GM 0 {RL}
cl GM 0 {c_load}
.ends toy
xvoltage drive_v gm_v toy
vinject_v gm_v drive_v dc 0 ac 1
xcurrent drive_i gm_i toy
{current}.control
set num_threads=1
{measurement()}
.endc
.end
"""


def expected(gain):
    frequency = np.logspace(3, 10, 200001)
    loop = gain * RL / (RO + RL) / ((1 + 1j * frequency / POLE_LOAD) * (1 + 1j * frequency / POLE_AMPLIFIER))
    unity = np.argmax(np.abs(loop) < 1)
    return frequency[unity] / 1e6, 180 + math.degrees(np.angle(loop[unity]))


def run(tmp_path, deck):
    path = tmp_path / "toy.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_loop_gain_matches_the_return_ratio(tmp_path):
    figures = run(tmp_path, toy_deck(300.0))
    unity_mhz, margin = expected(300.0)
    assert abs(figures["unity_gain_mhz"] - unity_mhz) < 0.01 * unity_mhz
    assert abs(figures["phase_margin_deg"] - margin) < 0.5
    assert abs(figures["loop_dc_db"] - 20 * math.log10(100.0)) < 0.01
    assert abs(figures["loop_dc_phase"]) < 1


def test_less_gain_gives_more_margin(tmp_path):
    low = run(tmp_path, toy_deck(60.0))
    high = run(tmp_path, toy_deck(300.0))
    assert low["phase_margin_deg"] > high["phase_margin_deg"] + 10
    assert low["unity_gain_mhz"] < high["unity_gain_mhz"] / 2


def test_positive_feedback_reads_no_margin(tmp_path):
    figures = run(tmp_path, toy_deck(-300.0))
    assert abs(abs(figures["loop_dc_phase"]) - 180) < 1
    assert figures["phase_margin_deg"] < 0


def test_loop_below_unity_prints_no_margin(tmp_path):
    figures = run(tmp_path, toy_deck(1.5))
    assert "phase_margin_deg" not in figures


def test_missing_current_injection_prints_no_margin(tmp_path):
    figures = run(tmp_path, toy_deck(300.0, current_injection=False))
    assert "phase_margin_deg" not in figures
