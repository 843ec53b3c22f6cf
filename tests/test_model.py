import io
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from aster import model

CASES = Path(__file__).parent / "cases" / "model"
BAND = model.BANDS[0]
CENTRE = BAND.centre
LOW, HIGH = CENTRE - 50e6, CENTRE + 50e6
LOWER, UPPER = 2 * LOW - HIGH, 2 * HIGH - LOW
TONE = 0.02
PERIOD = 20e-9
POINTS = 4096


def two_tone():
    time = PERIOD * np.arange(POINTS) / POINTS
    source = TONE * (np.sin(2 * np.pi * LOW * time) + np.sin(2 * np.pi * HIGH * time))
    return time, source


def filtered(values, response):
    """One period of a periodic record, each of its lines passed through a response."""
    spectrum = np.fft.rfft(values)
    frequencies = np.fft.rfftfreq(values.size, PERIOD / values.size)
    spectrum[1:] *= response(frequencies[1:])
    return np.fft.irfft(spectrum, values.size)


def periods(time, *records):
    """Two periods, so that the window can start after the first few nanoseconds."""
    return (np.concatenate([time, time + PERIOD]),) + tuple(np.tile(record, 2) for record in records)


def flat(value):
    return {frequency: value for frequency in (LOWER, LOW, CENTRE, HIGH, UPPER)}


def figures(time, source, load, output, front, tank=None, follower=None):
    tones = (LOWER, LOW, HIGH, UPPER)
    args = [model.phasors(time, record, tones, 5e-9, PERIOD) for record in (source, load, output)]
    return model.third_order(CENTRE, HIGH - LOW, *args, flat(front), tank or flat(200.0), follower or flat(0.5))


def expected_dbm(first, third):
    return 10 * math.log10((4 / 3 * abs(first / third)) / (8 * 50) / 1e-3)


def test_pure_cubic_before_the_follower():
    time, source = two_tone()
    load = 12 * source - 40 * source ** 3
    found = figures(*periods(time, source, load, 0.5 * load), front=12)
    assert found.iip3_dbm == pytest.approx(expected_dbm(12, 40), abs=0.1)
    assert found.lower_dbm == pytest.approx(found.upper_dbm, abs=0.02)


def test_pure_cubic_in_the_follower():
    time, source = two_tone()
    load = 12 * source
    output = 0.5 * load - 0.4 * load ** 3
    found = figures(*periods(time, source, load, output), front=12)
    assert found.iip3_dbm == pytest.approx(expected_dbm(12 * 0.5, 0.4 * 12 ** 3), abs=0.1)


def test_bench_reading_keeps_the_compression():
    time, source = two_tone()
    output = 6 * source - 200 * source ** 3
    lines = (LOWER, LOW, HIGH, UPPER)
    long_time, long_source, long_output = periods(time, source, output)
    x = model.phasors(long_time, long_source, lines, 5e-9, PERIOD)
    y = model.phasors(long_time, long_output, lines, 5e-9, PERIOD)
    coefficients = model.intercepts(LOW, HIGH, x, y, compressed=False)
    assert coefficients == pytest.approx([expected_dbm(6, 200)] * 2, abs=0.02)

    # the tone is 9/4 a3 A^2 below a1, so the bench's reading lies lower
    compressed = 6 - 9 / 4 * 200 * TONE ** 2
    assert model.intercepts(LOW, HIGH, x, y) == pytest.approx([expected_dbm(compressed, 200)] * 2, abs=0.02)


def tank(resonance, quality=8.0):
    return lambda frequency: 1 / (1 + 1j * quality * (frequency / resonance - resonance / frequency))


@pytest.mark.parametrize("resonance", [CENTRE - 40e6, CENTRE + 40e6])
def test_tank_correction_restores_each_product(resonance):
    time, source = two_tone()
    response = tank(resonance)
    centred = lambda frequency: response(frequency) / response(CENTRE)

    # LOAD's swing makes a cubic current that passes the tank on its way back to LOAD
    swing = 12 * source
    load = swing + filtered(-0.02 * swing ** 3, centred)
    impedance = {frequency: 200 * response(frequency) for frequency in flat(0)}
    found = figures(*periods(time, source, load, 0.5 * load), front=12, tank=impedance)
    truth = expected_dbm(12, 0.02 * 12 ** 3)
    assert found.lower_dbm == pytest.approx(truth, abs=0.1)
    assert found.upper_dbm == pytest.approx(truth, abs=0.1)

    # the product further down the skirt reads high when uncorrected
    down, up = (LOWER, UPPER) if resonance > CENTRE else (UPPER, LOWER)
    assert abs(response(down)) < abs(response(up))
    lines = (LOWER, LOW, HIGH, UPPER)
    long_time, long_source, long_output = periods(time, source, 0.5 * load)
    x = model.phasors(long_time, long_source, lines, 5e-9, PERIOD)
    y = model.phasors(long_time, long_output, lines, 5e-9, PERIOD)
    raw = dict(zip((LOWER, UPPER), model.intercepts(LOW, HIGH, x, y)))
    assert raw[down] > truth + 0.5
    assert found.raw_dbm == pytest.approx(min(raw.values()))


def test_worst_band_in_either_order():
    low_first = {"1g9": -16.0, "2g4": -12.5, "3g5": -9.0}
    low_last = {"3g5": -9.0, "2g4": -12.5, "1g9": -16.0}
    assert model.worst(low_first) == ("1g9", -16.0)
    assert model.worst(low_last) == ("1g9", -16.0)
    assert model.worst(low_first, lowest=False) == ("3g5", -9.0)
    assert model.worst(low_last, lowest=False) == ("3g5", -9.0)


def test_no_band_has_no_worst():
    with pytest.raises(model.ModelError):
        model.worst({})


def recorded(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    time, source = two_tone()
    load = 12 * source - 150 * source ** 3
    table = np.column_stack(periods(time, source, load, 0.5 * load))
    np.savetxt(folder / BAND.name / "two_tone.dat", table, fmt="%.12e",
               header=f"time v(tone_emf) v(load_{BAND.follower}) v(rfout)", comments=" ")
    return folder


def report(folder):
    out, log = io.StringIO(), io.StringIO()
    model.report(folder, bands=(BAND,), out=out, log=log)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.getvalue().splitlines()}


def test_recorded_blocks_give_the_recorded_gain(tmp_path):
    found = report(recorded(tmp_path))
    assert found["gain_1g9_db"] == pytest.approx(24.014, abs=0.01)
    assert found["s21_error_db"] < 0.05
    assert found["iip3_min_dbm"] == found["iip3_1g9_dbm"]
    assert 1.5 < found["nf_1g9_db"] < 2.5


def test_product_of_stages_equals_the_node_solution():
    blocks = model.read_blocks(CASES / BAND.name, BAND)
    stage = model.stages(blocks)
    for index in range(len(model.OFFSETS)):
        injection = blocks.chain_gain[index] / blocks.chain_impedance[index]
        voltages = model.nodal(blocks, index, [(injection, 0, 0, 0, 0)])
        assert 2 * voltages[0, 4] == pytest.approx(stage.s21[index], rel=1e-9)


def test_noise_figure_of_known_sources():
    blocks = model.read_blocks(CASES / BAND.name, BAND)
    silent = blocks._replace(noise={name: 0.0 for name in blocks.noise})
    assert model.noise_figure(silent) == pytest.approx(0.0, abs=1e-12)

    # a gate chain as noisy as the source itself doubles the noise
    index = model.CENTRE
    source = 4 * model.BOLTZMANN * model.REFERENCE_KELVIN * model.SOURCE_OHMS * abs(blocks.chain_gain[index]) ** 2
    doubled = silent._replace(noise=silent.noise | {"chain": source})
    assert model.noise_figure(doubled) == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("name", ["ac2.dat", "noise_drain.dat", "op.dat", "segments.dat", "s21.dat", "two_tone.dat"])
def test_missing_block_result_fails(tmp_path, name):
    folder = recorded(tmp_path)
    (folder / BAND.name / name).unlink()
    with pytest.raises(model.ModelError, match="missing"):
        report(folder)


GARBLES = {
    "text in a number": lambda lines: lines[:2] + [lines[2].replace("e", "x", 1)] + lines[3:],
    "short row": lambda lines: lines[:2] + [" ".join(lines[2].split()[:-1])] + lines[3:],
    "missing row": lambda lines: lines[:-1],
    "renamed column": lambda lines: [lines[0].replace("v(casc_gm)", "v(casc)")] + lines[1:],
    "not a number": lambda lines: lines[:2] + [lines[2].replace(lines[2].split()[3], "nan", 1)] + lines[3:],
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_block_result_fails(tmp_path, garble):
    folder = recorded(tmp_path)
    path = folder / BAND.name / "ac1.dat"
    path.write_text("\n".join(GARBLES[garble](path.read_text().splitlines())) + "\n")
    with pytest.raises(model.ModelError):
        report(folder)


def test_main_fails_on_a_garbled_result(tmp_path, capsys):
    folder = recorded(tmp_path)
    (folder / BAND.name / "s21.dat").write_text("frequency s_2_1 s_2_1\n1.9e9 oops 1\n")
    for band in model.BANDS[1:]:
        shutil.copytree(folder / BAND.name, folder / band.name)
    assert model.main([str(folder)]) == 1
    assert "does not parse" in capsys.readouterr().err


def test_short_record_fails():
    time, source = two_tone()
    with pytest.raises(model.ModelError, match="ends"):
        model.phasors(time, source, (LOW,), 5e-9, PERIOD)


# eighths of the band cascode on the load for each GAIN1 GAIN0 code
EIGHTHS = {"00": 8, "01": 4, "11": 2, "10": 1}


def without_feedback():
    """The recorded blocks with a cascode that has no reverse transfer, so that only the steering acts."""
    blocks = model.read_blocks(CASES / BAND.name, BAND)
    cascode = blocks.cascode.copy()
    cascode[..., 0, 1] = 0
    return blocks._replace(cascode=cascode)


def centre_gain(blocks):
    return 20 * math.log10(abs(model.stages(blocks).s21[model.CENTRE]))


def test_gain_codes_follow_the_gray_order():
    blocks = model.read_blocks(CASES / BAND.name, BAND)
    assert [step.code for step in model.GAIN_STEPS] == ["00", "01", "11", "10"]
    for code, eighths in EIGHTHS.items():
        assert model.load_share(blocks, code) == pytest.approx(eighths / 8, rel=1e-9)
        assert model.gain_step(code).attenuation == pytest.approx(20 * math.log10(8 / eighths), abs=0.1)


def test_load_share_follows_a_trimmed_segment():
    blocks = without_feedback()
    trimmed = blocks._replace(segments=blocks.segments | {0: 6.75e-6})
    assert model.load_share(trimmed, "11") == pytest.approx(14.25 / 59.25, rel=1e-9)
    assert model.load_share(trimmed, "10") == pytest.approx(6.75 / 59.25, rel=1e-9)
    attenuation = centre_gain(trimmed) - centre_gain(model.steered(trimmed, "01"))
    assert attenuation == pytest.approx(20 * math.log10(59.25 / 29.25), abs=1e-9)


@pytest.mark.parametrize("code", EIGHTHS)
def test_step_gain_falls_by_the_load_share(code):
    blocks = without_feedback()
    attenuation = centre_gain(blocks) - centre_gain(model.steered(blocks, code))
    assert attenuation == pytest.approx(20 * math.log10(8 / EIGHTHS[code]), abs=1e-9)


def test_recorded_blocks_give_the_recorded_step_gains():
    blocks = model.read_blocks(CASES / BAND.name, BAND)
    found = {code: centre_gain(model.steered(blocks, code)) for code in EIGHTHS}
    assert found == pytest.approx({"00": 24.014, "01": 17.793, "11": 12.230, "10": 6.599}, abs=0.01)


def test_step_noise_of_the_load_and_follower_rises_by_the_lost_gain():
    blocks = without_feedback()
    for code, eighths in EIGHTHS.items():
        share = eighths / 8
        full = model.noise_factors(blocks)
        step = model.noise_factors(model.steered(blocks, code))
        for name in ("chain", "gate", "drain"):
            assert step[name] == pytest.approx(full[name], rel=1e-9)
        for name in ("tank", "follower"):
            assert step[name] == pytest.approx(full[name] / share ** 2, rel=1e-9)


@pytest.mark.parametrize("code", EIGHTHS)
def test_step_iip3_of_the_load_rises_by_the_lost_gain(code):
    time, source = two_tone()
    load = 12 * source - 40 * source ** 3
    long_time, long_source, long_load = periods(time, source, load)
    tones = (LOWER, LOW, HIGH, UPPER)
    args = [model.phasors(long_time, record, tones, 5e-9, PERIOD) for record in (long_source, long_load, 0.5 * long_load)]
    share = EIGHTHS[code] / 8
    full = model.third_order(CENTRE, HIGH - LOW, *args, flat(12), flat(200.0), flat(0.5))
    step = model.third_order(CENTRE, HIGH - LOW, *args, flat(12 * share), flat(200.0), flat(0.5), flat(12), flat(200.0))
    assert step.iip3_dbm - full.iip3_dbm == pytest.approx(20 * math.log10(1 / share), abs=1e-6)


@pytest.mark.parametrize("code", [2, 3, "2", "4", "1", "12", "001", " 01", "0b10", None])
def test_garbled_gain_code_fails(code):
    with pytest.raises(model.ModelError, match="not one of the Gray codes 00, 01, 11, 10"):
        model.gain_step(code)


def test_report_names_every_step(tmp_path):
    found = report(recorded(tmp_path))
    for quantity, unit in (("gain", "db"), ("nf", "db"), ("iip3", "dbm")):
        assert [name for name in found if name.startswith(f"{quantity}_1g9")] == [
            f"{quantity}_1g9_{unit}", f"{quantity}_1g9_6db_{unit}", f"{quantity}_1g9_12db_{unit}", f"{quantity}_1g9_18db_{unit}"]
    assert found["gain_1g9_db"] - found["gain_1g9_18db_db"] == pytest.approx(17.415, abs=0.01)
    assert found["iip3_min_dbm"] == found["iip3_1g9_dbm"]


def test_main_fails_on_a_garbled_gain_code(tmp_path, capsys):
    folder = recorded(tmp_path)
    assert model.main([str(folder), "--bands", BAND.name, "--gains", "01", "2"]) == 1
    assert "gain code '2' is not one of the Gray codes" in capsys.readouterr().err
