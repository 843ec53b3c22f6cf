import argparse
import math
import sys
import warnings
from pathlib import Path
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
PAD_FARADS = 50e-15
SENSE_OHMS = 0.1

BENCH_SPACING = 100e6

# The window of the 100 MHz two-tone starts once the follower's gate bias has settled after the tones
# come on. The tones and their products repeat every 20 ns, so the window holds exactly one period.
SETTLE = 8e-9
WINDOW = 20e-9

OFFSETS = tuple(step * 50e6 for step in range(-3, 4))
CENTRE = OFFSETS.index(0.0)


class Band(NamedTuple):
    name: str
    centre: float
    code: int
    follower: str


BANDS = (Band("1g9", 1.9e9, 0, "lo"), Band("2g4", 2.4e9, 1, "lo"),
         Band("3g5", 3.5e9, 2, "hi"), Band("5g2", 5.2e9, 3, "hi"))

TRANSCONDUCTOR = ("lg", "casc_gm", "deg")
CASCODE = ("casc_bank", "load")
FOLLOWER = ("follower_in", "rfout")
PORTS = TRANSCONDUCTOR + CASCODE + FOLLOWER
PROBES = ("lg_open", "lg_driven", "deg_probe")
NOISE_SOURCES = ("chain", "gate", "drain", "cascode", "load", "follower")
OPERATING_POINT = ("m0", "casc", "vb_gm", "load")


SEGMENTS = (0, 1, 2, 4)


class GainStep(NamedTuple):
    code: str
    loaded: tuple
    attenuation: int


# GAIN1 GAIN0 in Gray order, with the band cascode's segments that stay on the active load
GAIN_STEPS = (GainStep("00", (0, 1, 2, 4), 0), GainStep("01", (0, 1, 2), 6), GainStep("11", (0, 1), 12),
              GainStep("10", (0,), 18))
FULL_GAIN = GAIN_STEPS[0]


class ModelError(ValueError):
    pass


def gain_step(code):
    """The step of a gain code, given as the levels of GAIN1 and GAIN0, such as "11"."""
    for step in GAIN_STEPS:
        if isinstance(code, str) and code == step.code:
            return step
    codes = ", ".join(step.code for step in GAIN_STEPS)
    raise ModelError(f"gain code {code!r} is not one of the Gray codes {codes} on GAIN1 GAIN0")


def port_node(band, name):
    return f"load_{band.follower}" if name == "load" else name


def ac_names(band):
    return ([f"v({port_node(band, name)})" for name in PORTS] + [f"i(vport_{name})" for name in PORTS]
            + [f"v({name})" for name in PROBES])


def read_table(path, names, scale, complex_values=False, rows=None):
    """Columns of an ngspice wrdata file with vector names, by name. A complex vector fills two columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"missing block result {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path} is not text") from None
    if not lines:
        raise ModelError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    width = 2 if complex_values else 1
    expected = header[:1] + [name.lower() for name in names for _ in range(width)]
    if scale is not None and header[:1] != [scale] or header != expected:
        raise ModelError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    data = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}: line {number} does not parse: {line.strip()[:60]!r}") from None
        if len(values) != len(expected):
            raise ModelError(f"{path}: line {number} has {len(values)} values, expected {len(expected)}")
        if not all(map(math.isfinite, values)):
            raise ModelError(f"{path}: line {number} holds a value that is not finite")
        data.append(values)
    if not data or rows is not None and len(data) != rows:
        raise ModelError(f"{path}: {len(data)} rows, expected {rows if rows is not None else 'at least one'}")
    table = np.array(data)
    columns = {"scale": table[:, 0]}
    for index, name in enumerate(names):
        first = 1 + width * index
        columns[name] = table[:, first] + 1j * table[:, first + 1] if complex_values else table[:, first]
    return columns


class Blocks(NamedTuple):
    frequencies: np.ndarray
    chain_gain: np.ndarray
    chain_impedance: np.ndarray
    degeneration: np.ndarray
    transconductor: np.ndarray
    cascode: np.ndarray
    follower: np.ndarray
    noise: dict
    operating_point: dict
    segments: dict
    load_share: float = 1.0


def admittance(runs, band, ports):
    """Y of a block from as many excitations as it has ports: I = Y V, one column for each run."""
    voltages = np.stack([np.stack([run[f"v({port_node(band, port)})"] for run in runs], axis=-1) for port in ports], axis=-2)
    currents = np.stack([np.stack([-run[f"i(vport_{port})"] for run in runs], axis=-1) for port in ports], axis=-2)
    if np.any(np.abs(np.linalg.det(voltages)) < 1e-12):
        raise ModelError(f"the excitations of {' '.join(ports)} are not independent")
    return currents @ np.linalg.inv(voltages)


def read_blocks(folder, band):
    folder = Path(folder)
    names = ac_names(band)
    runs = {run: read_table(folder / f"ac{run}.dat", names, "frequency", True, len(OFFSETS)) for run in (1, 2, 3)}
    frequencies = runs[1]["scale"]
    expected = band.centre + np.array(OFFSETS)
    for run in runs.values():
        if not np.allclose(run["scale"], expected, rtol=1e-9):
            raise ModelError(f"{folder}: the block runs are not at {band.centre / 1e9:g} GHz plus or minus 150 MHz")
    transconductor = admittance([runs[1], runs[2], runs[3]], band, TRANSCONDUCTOR)
    cascode = admittance([runs[1], runs[2]], band, CASCODE)
    follower = admittance([runs[1], runs[2]], band, FOLLOWER)
    noise = {}
    for source in NOISE_SOURCES:
        spectrum = read_table(folder / f"noise_{source}.dat", ["onoise_spectrum"], "frequency", rows=1)
        density = spectrum["onoise_spectrum"][0] ** 2
        noise[source] = density if source == "chain" else density / SENSE_OHMS ** 2
    point = read_table(folder / "op.dat", ["i(lchoke_deg)", "v(casc_bank)", "v(vb_gm)", f"v(load_{band.follower})"],
                       None, rows=1)
    operating_point = dict(zip(OPERATING_POINT, (float(column[0]) for name, column in point.items() if name != "scale")))
    widths = read_table(folder / "segments.dat", ["width"], "segment", rows=len(SEGMENTS))
    if list(widths["scale"]) != list(SEGMENTS) or np.any(widths["width"] <= 0):
        raise ModelError(f"{folder / 'segments.dat'}: expected a width for each of the segments {SEGMENTS}")
    segments = dict(zip(SEGMENTS, widths["width"]))
    return Blocks(frequencies, runs[1]["v(lg_open)"], runs[1]["v(lg_driven)"], runs[1]["v(deg_probe)"],
                  transconductor, cascode, follower, noise, operating_point, segments)


def load_share(blocks, code):
    """The band cascode's width left on the active load by a gain code, over its whole width."""
    loaded = gain_step(code).loaded
    return sum(blocks.segments[segment] for segment in loaded) / sum(blocks.segments.values())


def steered(blocks, code):
    """The blocks in a gain step, with part of the band cascode's width moved from the active load to the idle one.

    The segments left on the load carry the share s of the cascode current, so the cascode's transfers between
    CASC and LOAD scale by s. The idle bands' segments that take over the moved ones have their widths and drive
    the idle load as an RF ground, so c11 stays. LOAD loses the moved segments' channel conductance, which is
    their part of -c12, as the cascode's gate is at RF ground.
    """
    share = load_share(blocks, code)
    cascode = blocks.cascode.copy()
    cascode[..., 0, 1] *= share
    cascode[..., 1, 0] *= share
    cascode[..., 1, 1] += (1 - share) * blocks.cascode[..., 0, 1]
    return blocks._replace(cascode=cascode, load_share=share)


def terminate(y, port, load):
    """Y of the remaining ports once one port is closed by an admittance."""
    keep = [index for index in range(y.shape[-1]) if index != port]
    column = y[..., keep, port][..., :, None]
    row = y[..., port, keep][..., None, :]
    return y[..., keep, :][..., :, keep] - column @ row / (y[..., port, port] + load)[..., None, None]


def input_admittance(y, load):
    return y[..., 0, 0] - y[..., 0, 1] * y[..., 1, 0] / (y[..., 1, 1] + load)


def load_admittance(frequencies):
    return 1 / SOURCE_OHMS + 2j * np.pi * frequencies * PAD_FARADS


class Stages(NamedTuple):
    match: np.ndarray
    transconductance: np.ndarray
    cascode_share: np.ndarray
    tank: np.ndarray
    loaded_tank: np.ndarray
    follower_gain: np.ndarray
    front: np.ndarray
    s21: np.ndarray


def stages(blocks):
    """S21 as the product of the transconductor's effective Gm, the cascode's share, the tank and the follower."""
    frequencies = blocks.frequencies
    transconductor = terminate(blocks.transconductor, 2, 1 / blocks.degeneration)
    follower, cascode = blocks.follower, blocks.cascode

    # follower into 50 ohm and the pad
    follower_input = input_admittance(follower, load_admittance(frequencies))
    follower_gain = -follower[..., 1, 0] / (follower[..., 1, 1] + load_admittance(frequencies))

    # tank at LOAD, loaded by the follower, as the current into the cascode's source sees it
    cascode_input = input_admittance(cascode, follower_input)
    tank = -cascode[..., 1, 0] / (cascode_input * (cascode[..., 1, 1] + follower_input))

    # input match of the source and gate chain to the degenerated transconductor at LG_OUT
    gate_input = input_admittance(transconductor, cascode_input)
    source = blocks.chain_impedance
    match = 4 * source.real * (1 / gate_input).real / np.abs(source + 1 / gate_input) ** 2

    # current that M0 drives into CASC per volt of source, and its own admittance there
    transconductance = -transconductor[..., 1, 0] * blocks.chain_gain / (1 + source * transconductor[..., 0, 0])
    output = transconductor[..., 1, 1] - transconductor[..., 0, 1] * transconductor[..., 1, 0] / (
        transconductor[..., 0, 0] + 1 / source)

    # share of that current which enters the on cascode, the rest goes into CASC's capacitance
    cascode_share = cascode_input / (output + cascode_input)

    # the tank as a current made at LOAD sees it, with the cascode's source held by M0
    cascode_output = cascode[..., 1, 1] - cascode[..., 0, 1] * cascode[..., 1, 0] / (cascode[..., 0, 0] + output)
    loaded_tank = 1 / (cascode_output + follower_input)

    front = transconductance * cascode_share * tank
    s21 = 2 * front * follower_gain
    return Stages(match, transconductance, cascode_share, tank, loaded_tank, follower_gain, front, s21)


def nodal(blocks, index, injections):
    """Voltages at LG_OUT, CASC, DEG, LOAD and RFOUT for currents injected at those nodes."""
    frequency = blocks.frequencies[index]
    y = np.zeros((5, 5), complex)
    y[0, 0] += 1 / blocks.chain_impedance[index]
    y[np.ix_([0, 1, 2], [0, 1, 2])] += blocks.transconductor[index]
    y[2, 2] += 1 / blocks.degeneration[index]
    y[np.ix_([1, 3], [1, 3])] += blocks.cascode[index]
    y[np.ix_([3, 4], [3, 4])] += blocks.follower[index]
    y[4, 4] += load_admittance(frequency)
    return np.linalg.solve(y, np.array(injections, complex).T).T


NOISE_PATHS = {
    "gate": (1, 0, 0, 0, 0),
    "drain": (0, -1, 1, 0, 0),
    "cascode": (0, 1, 0, -1, 0),
    "tank": (0, 0, 0, 1, 0),
    "follower": (0, 0, 0, 0, 1),
    "dump": (0, 1, 0, 0, 0),
}


def noise_factors(blocks, index=CENTRE):
    """Each source's share of F - 1 at the band centre, against the source resistance at 290 K."""
    chain_norton = 1 / blocks.chain_impedance[index]
    signal = nodal(blocks, index, [(blocks.chain_gain[index] * chain_norton, 0, 0, 0, 0)])[0, 4]
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * abs(signal) ** 2
    densities = dict(blocks.noise)

    # the cascode's channel noise reaches both of its ports, the tank's only LOAD
    densities["tank"] = max(densities.pop("load") - densities["cascode"], 0.0)

    # segments moved to the idle load inject their channel noise at CASC alone
    densities["dump"] = (1 - blocks.load_share) * densities["cascode"]
    densities["cascode"] *= blocks.load_share
    outputs = nodal(blocks, index, [(chain_norton, 0, 0, 0, 0)] + list(NOISE_PATHS.values()))[:, 4]
    factors = {"chain": densities["chain"] * abs(outputs[0]) ** 2 / reference}
    for (name, _), output in zip(NOISE_PATHS.items(), outputs[1:]):
        factors[name] = densities[name] * abs(output) ** 2 / reference
    return factors


def noise_figure(blocks):
    return 10 * math.log10(1 + sum(noise_factors(blocks).values()))


def phasors(time, values, frequencies, start, window):
    """Complex amplitude of each frequency, v(t) = Re(X exp(j 2 pi f t)), over a window of whole periods."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("the transient record is too short or its time does not increase")
    if time[0] > start or time[-1] < start + window * (1 - 1e-9):
        raise ModelError(f"the transient record ends at {time[-1]:.4g} s, before the window ends at {start + window:.4g} s")

    # 32 points a period of the highest line keep its third harmonic clear of aliasing
    points = max(8192, int(32 * window * max(frequencies)))
    grid = start + window * np.arange(points) / points
    sampled = np.interp(grid, time, values)
    sampled = sampled - sampled.mean()
    return {frequency: 2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid)) for frequency in frequencies}


class ThirdOrder(NamedTuple):
    iip3_dbm: float
    raw_dbm: float
    lower_dbm: float
    upper_dbm: float


def dbm(amplitude):
    """Available power of a source of this EMF amplitude into a matched load."""
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def intercept(first, third):
    if third == 0:
        raise ModelError("the third-order coefficient is zero, so IIP3 is not defined")
    return dbm(math.sqrt(4 / 3 * abs(first / third)))


def third_order(centre, spacing, source, load, output, front, tank, follower_gain, recorded_front=None,
                recorded_tank=None):
    """IIP3 at the centre from a two-tone at this spacing.

    source, load and output map each line's frequency to its phasor. front, tank and follower_gain map
    frequency to the small-signal gain from the source to LOAD, the loaded tank's impedance and the
    follower's gain. The products at LOAD are made by LOAD's own swing and pass the tank, and the
    follower adds a cubic of its own after it. recorded_front and recorded_tank are the front end and
    tank of the state that the two-tone ran in, where it differs from the state asked for.
    """
    recorded_front = front if recorded_front is None else recorded_front
    recorded_tank = tank if recorded_tank is None else recorded_tank
    low, high = centre - spacing / 2, centre + spacing / 2
    products = {"lower": (2 * low - high, low, high), "upper": (2 * high - low, high, low)}
    first = front[centre] * follower_gain[centre]

    # LOAD's swing for each volt of source at the centre, each tone at LOAD over the recorded front end's gain
    swing = abs(front[centre]) * np.mean([abs(load[tone] / (source[tone] * recorded_front[tone]))
                                          for tone in (low, high)])
    figures = {}
    for name, (product, twice, once) in products.items():
        drive = 0.75 * load[twice] ** 2 * np.conj(load[once])

        # the product as LOAD's swing made it, before the tank's skirt
        tank_third = load[product] / drive * tank[centre] / recorded_tank[product]

        # what the follower adds beyond passing on the product at LOAD
        follower_third = (output[product] - follower_gain[product] * load[product]) / drive

        third = (follower_gain[centre] * tank_third + follower_third) * swing ** 3
        figures[name] = intercept(first, third)
    return ThirdOrder(min(figures.values()), min(intercepts(low, high, source, output)), figures["lower"], figures["upper"])


def intercepts(low, high, source, output, compressed=True):
    """IIP3 of the lower and the upper product of a two-tone with no correction.

    With compressed true the first-order term is the output tone as a bench reads it. Otherwise the cubic's
    share of the tone, 9/4 a3 A^3 for equal tones, is taken out, which leaves the first-order coefficient.
    """
    found = []
    for product, twice, once in ((2 * low - high, low, high), (2 * high - low, high, low)):
        third = output[product] / (0.75 * source[twice] ** 2 * np.conj(source[once]))
        first = output[twice] / source[twice]
        if not compressed:
            first -= third * (0.75 * abs(source[twice]) ** 2 + 1.5 * abs(source[once]) ** 2)
        found.append(intercept(first, third))
    return found


def read_two_tone(path, band):
    columns = read_table(path, ["v(tone_emf)", f"v(load_{band.follower})", "v(rfout)"], "time")
    return columns["scale"], columns["v(tone_emf)"], columns[f"v(load_{band.follower})"], columns["v(rfout)"]


def band_iip3(blocks, stage, record, band, spacing, start, window, recorded=None):
    """IIP3 in the state of stage, from a two-tone recorded in the state of recorded, the same unless given."""
    recorded = stage if recorded is None else recorded
    time, source, load, output = record
    low, high = band.centre - spacing / 2, band.centre + spacing / 2
    frequencies = (2 * low - high, low, band.centre, high, 2 * high - low)
    grid = {round(float(frequency)): index for index, frequency in enumerate(blocks.frequencies)}
    missing = [frequency for frequency in frequencies if round(frequency) not in grid]
    if missing:
        raise ModelError(f"the block runs have no point at {missing[0] / 1e9:.4f} GHz for the tank correction")
    front, tank, follower, recorded_front, recorded_tank = (
        {frequency: values[grid[round(frequency)]] for frequency in frequencies}
        for values in (stage.front, stage.loaded_tank, stage.follower_gain, recorded.front, recorded.loaded_tank))
    tones = [frequency for frequency in frequencies if frequency != band.centre]
    return third_order(band.centre, spacing, phasors(time, source, tones, start, window),
                       phasors(time, load, tones, start, window), phasors(time, output, tones, start, window),
                       front, tank, follower, recorded_front, recorded_tank)


def read_s21(path):
    columns = read_table(path, ["s_2_1"], "frequency", True, rows=1)
    return 20 * math.log10(abs(columns["s_2_1"][0]))


def worst(figures, lowest=True):
    """The band with the lowest figure, or the highest where lowest is false."""
    if not figures:
        raise ModelError("no band has a figure")
    pick = min if lowest else max
    band = pick(figures, key=lambda name: figures[name])
    return band, figures[band]


def tank_summary(blocks, stage):
    """Parallel RLC of the loaded tank, fitted to its admittance over the band."""
    centre = 2 * np.pi * blocks.frequencies[CENTRE]
    ratio = blocks.frequencies / blocks.frequencies[CENTRE]
    admittance_values = 1 / stage.loaded_tank
    basis = np.stack([ratio, -1 / ratio], axis=1)
    susceptance, inverse_reactance = np.linalg.lstsq(basis, admittance_values.imag, rcond=None)[0]
    capacitance, inverse_inductance = susceptance / centre, inverse_reactance * centre
    resistance = 1 / admittance_values.real[CENTRE]
    resonance = math.sqrt(inverse_inductance / capacitance) / (2 * math.pi) if capacitance > 0 < inverse_inductance else math.nan
    return resistance, capacitance, resonance


def figure_name(quantity, band, step, unit):
    """gain_1g9_db at full gain, gain_1g9_6db_db in the 6 dB step."""
    return f"{quantity}_{band.name}{f'_{step.attenuation}db' if step.attenuation else ''}_{unit}"


def report(folder, bands=BANDS, codes=tuple(step.code for step in GAIN_STEPS), spacing=BENCH_SPACING,
           start=SETTLE, window=WINDOW, out=sys.stdout, log=sys.stderr):
    """Every figure of each band at full gain and in the steps of the gain codes."""
    folder = Path(folder)
    asked = [gain_step(code) for code in codes]
    steps = [step for step in GAIN_STEPS if step == FULL_GAIN or step in asked]
    gains, noise, iip3, errors = {}, {}, {}, {}
    rows, step_rows = [], []
    for band in bands:
        place = folder / band.name
        blocks = read_blocks(place, band)
        stage = stages(blocks)
        record = read_two_tone(place / "two_tone.dat", band)
        for step in steps:
            stepped = steered(blocks, step.code)
            step_stage = stages(stepped)
            third = band_iip3(stepped, step_stage, record, band, spacing, start, window, recorded=stage)
            gains[band, step] = 20 * math.log10(abs(step_stage.s21[CENTRE]))
            noise[band, step] = noise_figure(stepped)
            iip3[band, step] = third.iip3_dbm
            if step == FULL_GAIN:
                full_third = third
            width_ratio = 20 * math.log10(1 / stepped.load_share)
            step_rows.append((band.name, step.code, stepped.load_share, width_ratio, gains[band, FULL_GAIN] - gains[band, step],
                              gains[band, step], noise[band, step], iip3[band, step]))
        transistor = read_s21(place / "s21.dat")
        errors[band.name] = abs(gains[band, FULL_GAIN] - transistor)
        resistance, capacitance, resonance = tank_summary(blocks, stage)
        factors = noise_factors(blocks)
        point = blocks.operating_point
        rows.append((band.name, point["m0"] * 1e3, point["casc"], stage.match[CENTRE], abs(stage.transconductance[CENTRE]) * 1e3,
                     abs(stage.cascode_share[CENTRE]), resistance,
                     capacitance * 1e15, resonance / 1e9, abs(stage.follower_gain[CENTRE]), transistor,
                     full_third.raw_dbm, full_third.lower_dbm, full_third.upper_dbm,
                     " ".join(f"{name} {value:.3f}" for name, value in factors.items())))
    for band in bands:
        for step in steps:
            print(f"{figure_name('gain', band, step, 'db')} = {gains[band, step]:.4f}", file=out)
            print(f"{figure_name('nf', band, step, 'db')} = {noise[band, step]:.4f}", file=out)
            print(f"{figure_name('iip3', band, step, 'dbm')} = {iip3[band, step]:.4f}", file=out)
    full_iip3 = {band.name: iip3[band, FULL_GAIN] for band in bands}
    print(f"iip3_min_dbm = {worst(full_iip3)[1]:.4f}", file=out)
    print(f"s21_error_db = {worst(errors, lowest=False)[1]:.4f}", file=out)
    print("band  M0 mA  CASC V  match  Gm mS  share  tank ohm  tank fF  tank GHz  follower  transistor dB"
          "  raw IIP3  lower  upper  noise factor shares", file=log)
    for row in rows:
        print("{}  {:.3f}  {:.3f}  {:.3f}  {:.1f}  {:.3f}  {:.1f}  {:.1f}  {:.3f}  {:.3f}  {:.3f}  {:.2f}  {:.2f}  {:.2f}  {}"
              .format(*row), file=log)
    print("band  code  load share  width ratio dB  attenuation dB  gain dB  NF dB  IIP3 dBm", file=log)
    for row in step_rows:
        print("{}  {}  {:.4f}  {:.2f}  {:.2f}  {:.2f}  {:.2f}  {:.2f}".format(*row), file=log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the model's figures from the block runs in a folder.")
    parser.add_argument("folder")
    parser.add_argument("--bands", nargs="+", choices=[band.name for band in BANDS], default=[band.name for band in BANDS])
    parser.add_argument("--gains", nargs="+", default=[step.code for step in GAIN_STEPS],
                        help="gain codes as GAIN1 GAIN0 levels, such as 01 11, besides full gain")
    arguments = parser.parse_args(argv)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", RuntimeWarning)
            report(arguments.folder, bands=[band for band in BANDS if band.name in arguments.bands],
                   codes=arguments.gains)
    except (ModelError, np.linalg.LinAlgError, RuntimeWarning) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
