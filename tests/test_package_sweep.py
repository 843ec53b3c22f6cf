import pytest

from aster import package_sweep, records

GOOD = {"k_min": 3.0, "k_min_ghz": 5.2, "s11": -15.0, "s21": 15.0}


def write_run(folder, corner, henry, values=GOOD, broken_band=None):
    place = folder / "spec" / "package" / f"{corner}_vss_bondwire_{henry}"
    place.mkdir(parents=True)
    lines = []
    for band in package_sweep.BANDS:
        for name, value in values.items():
            lines.append(f"{name}_{band} = {'garbled' if band == broken_band else value}")
    (place / "run.log").write_text("\n".join(lines) + "\n")


def test_largest_inductance_stops_at_the_first_miss(tmp_path):
    write_run(tmp_path, "tt", "0.0")
    write_run(tmp_path, "tt", "0.1n")
    write_run(tmp_path, "tt", "0.2n", GOOD | {"k_min": 0.8})
    write_run(tmp_path, "tt", "0.3n")
    rows, missed, broken, largest = package_sweep.sweep(tmp_path, ["tt"], [0.0, 0.1, 0.2, 0.3])
    assert largest == {"tt": 0.1}
    assert [(corner, henry) for corner, henry, _ in missed] == [("tt", 0.2)]
    assert "K 0.80" in missed[0][2]
    assert not broken
    assert len(rows) == 16


def test_a_garbled_figure_and_a_missing_run_give_no_figures(tmp_path):
    write_run(tmp_path, "ss_cold", "0.0")
    write_run(tmp_path, "ss_cold", "0.1n", broken_band="5g2")
    rows, missed, broken, largest = package_sweep.sweep(tmp_path, ["ss_cold"], [0.0, 0.1, 0.2])
    assert [(henry, cause.split()[0]) for _, henry, cause in broken] == [(0.1, "k_min_5g2"), (0.2, "no")]
    assert largest == {"ss_cold": 0.0}
    assert package_sweep.main([str(tmp_path), "--corners", "ss_cold", "--inductances", "0,0.1n,0.2n"]) == 1


def test_a_low_s21_and_a_poor_match_are_misses(tmp_path):
    write_run(tmp_path, "tt", "0.0", GOOD | {"s21": 9.5, "s11": -9.0})
    _, missed, _, largest = package_sweep.sweep(tmp_path, ["tt"], [0.0])
    assert "S21 9.50 dB" in missed[0][2] and "S11 -9.00 dB" in missed[0][2]
    assert largest == {}


def test_the_time_of_a_failed_command_is_read(tmp_path):
    path = tmp_path / "time"
    path.write_text("Command exited with non-zero status 1\n119.87\n")
    assert records.read_seconds(path) == 119.87
    path.write_text("Command terminated by signal 9\n")
    with pytest.raises(records.RecordError):
        records.read_seconds(path)
