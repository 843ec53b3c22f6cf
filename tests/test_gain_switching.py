import re

import numpy as np
import pytest

from aster import gain_switching
from aster.records import RecordError

FREQUENCY = 1.9e9
TAU = 2e-9
EDGES = (60e-9, 100e-9)


def record(tau=TAU, dip=0.0, step=20e-12, end=140e-9):
    """Half the output at each GAIN edge, approached with the time constant tau, and CASC 0.4 V with a dip
    after the second edge."""
    time = np.arange(0, end, step)
    gain0 = np.where(time >= EDGES[0], 1.2, 0.0)
    gain1 = np.where(time >= EDGES[1], 1.2, 0.0)
    envelope = np.full_like(time, 0.04)
    for edge in EDGES:
        after = time >= edge
        final = envelope[after][0] / 2
        envelope[after] = final * (1 + np.exp(-(time[after] - edge) / tau))
    output = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    casc = 0.4 - dip * ((time > EDGES[1] + 2e-9) & (time < EDGES[1] + 4e-9))
    return time, output, gain1, gain0, casc


def write(path, columns):
    time = columns[0]
    table = np.column_stack([value for column in columns[1:] for value in (time, column)])
    np.savetxt(path, table)


def test_a_known_step_settles_as_its_time_constant_gives():
    rest, results = gain_switching.switching(*record(), FREQUENCY)
    assert [(result["from"], result["to"]) for result in results] == [("00", "01"), ("01", "11")]
    assert [result["change_db"] for result in results] == pytest.approx([-6.02, -6.02], abs=0.05)
    # 20 log10(1 + exp(-t/tau)) falls to 0.5 dB at t = 2.83 tau
    expected = TAU * -np.log(10 ** (0.5 / 20) - 1)
    for result in results:
        assert result["settle_s"] == pytest.approx(expected, abs=1 / FREQUENCY)
    assert rest == pytest.approx(0.4)


def test_a_slower_step_and_a_dip_are_read():
    _, fast = gain_switching.switching(*record(tau=1e-9), FREQUENCY)
    _, slow = gain_switching.switching(*record(tau=4e-9, dip=0.03), FREQUENCY)
    assert slow[0]["settle_s"] > 3 * fast[0]["settle_s"]
    assert slow[1]["casc_low_v"] < -0.005
    assert slow[0]["casc_low_v"] == pytest.approx(0.0, abs=1e-6)


def test_a_record_without_a_step_or_with_columns_missing_fails(tmp_path):
    time, output, gain1, gain0, casc = record()
    with pytest.raises(RecordError, match="never"):
        gain_switching.switching(time, output, 0 * gain1, 0 * gain0, casc, FREQUENCY)
    path = tmp_path / "gain_switching.dat"
    write(path, (time, output, gain1))
    with pytest.raises(RecordError, match="four time and value pairs"):
        gain_switching.read_record(path)


def test_the_table_reports_a_missing_run_and_the_worst_step(tmp_path):
    place = tmp_path / "spec" / "gain_switching" / "tt_high_band_0.0"
    place.mkdir(parents=True)
    write(place / "gain_switching.dat", record(tau=3e-9))
    rows, broken = gain_switching.table(tmp_path, ["tt"])
    assert len(rows) == 2
    assert broken == [("tt", "5.2 GHz", "no run folder")]
    text = gain_switching.document(rows, broken, ["tt"], "make", "abc1234", "1 s", None)
    slowest = float(re.search(r"settles in (\S+) ns", text).group(1)) * 1e-9
    assert slowest == pytest.approx(3e-9 * -np.log(10 ** (0.5 / 20) - 1), abs=1 / FREQUENCY)
    assert gain_switching.main([str(tmp_path), "--corners", "tt"]) == 1
