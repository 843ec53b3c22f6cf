import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aster import model

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuit" / "aster_bank.sp"
CASCODE_BANK = ROOT / "circuit" / "lna_cascode_bank.sp"
SEQUENCER = ROOT / "build" / "lna_sequencer.spice"
BONDWIRE = ROOT / "benches" / "vss_rf_bondwire.sp"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIBRARY = ("lna_gm", "lna_cascode_bank", "lna_buffer", "lna_input_switch", "lna_bias", "lna_detector")

CHOKE = "1m"
COUPLING = "1"
TONE_DBM = -30

# A step that the truncation error sets follows the beat of the tones and mixes products of its own,
# so the step is held at a fortieth of the period. Against a hundredth that moved IIP3 by 0.01 dB at 1.9 GHz
# and read it 0.2 dB high at 5.2 GHz.
STEPS_PER_PERIOD = 40

# Signoff runs the corners of a command bench one after another, and a planted fault on a model row reruns all
# four alone at the end of the sign-off, so the bands of a corner run side by side on the cores it may use.
JOBS = min(4, len(os.sched_getaffinity(0)))

# Tones 1 MHz apart need 1 us for whole periods, and the gate and follower bias feeds settle in 20 ns.
COMPARE_SPACING = 1e6
COMPARE_SETTLE = 20e-9
COMPARE_WINDOW = 1e-6

# A singular matrix on the way to an operating point is only a warning, and gmin stepping follows it.
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                    r"undefined parameter|no such (vector|command)|too (few|many) parameters|iteration limit|"
                    r"is not a valid .* line|unknown subckt|could not find", re.I | re.M)


class BenchError(RuntimeError):
    pass


class Netlist:

    def __init__(self, path):
        self.path = Path(path)
        self.subcircuits = {}
        self.includes = []
        self._read(self.path)

    def _read(self, path):
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error.strerror}") from None
        lines = []
        for line in text.splitlines():
            line = re.sub(r"\s(\$|;).*", "", line).strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                lines.append(line)
        inside = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                self.includes.append(path.parent / words[1].strip("'\""))
            elif keyword == ".subckt":
                inside = words[1].lower()
                ports = [word for word in words[2:] if "=" not in word]
                self.subcircuits[inside] = (ports, [])
            elif keyword == ".ends":
                inside = None
            elif inside:
                self.subcircuits[inside][1].append(line)

    def text(self, name):
        ports, body = self.subcircuit(name)
        return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])

    def subcircuit(self, name):
        if name not in self.subcircuits:
            raise BenchError(f"{self.path} defines no subcircuit {name}")
        return self.subcircuits[name]


def element(line):
    words = line.split()
    named = [index for index, word in enumerate(words) if "=" in word]
    end = named[0] if named else len(words)
    if words[0][0].lower() == "x":
        return words[0], words[1:end - 1], words[end - 1].lower()
    return words[0], words[1:3], words[0][0].lower()


SUPPLIES = ("VDD", "VSS")


def partition(netlist, top, blocks, sides, rails):
    """The elements of a cell other than its blocks, grouped by the block port that each group hangs on."""
    ports, body = netlist.subcircuit(top)
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    loose = []
    touched = {}
    for line in body:
        name, nodes, kind = element(line)
        if kind in blocks:
            continue
        nets = [node.upper() for node in nodes if node.upper() not in rails]
        for net in nets[1:]:
            parent[root(net)] = root(nets[0])
        if nets:
            loose.append((line, nets[0], {node.upper() for node in nodes} & set(SUPPLIES)))
    for line, net, supplies in loose:
        touched.setdefault(root(net), set()).update(supplies)
    groups = {side: [] for side in sides}
    for line, net, _ in loose:
        reached = [side for side, nets in sides.items() if any(root(one) == root(net) for one in nets)]
        # decoupling on a net of its own between the supplies is left out, as the model's supplies are ideal
        if not reached and touched[root(net)] >= set(SUPPLIES):
            continue
        if len(reached) != 1:
            where = "no block port" if not reached else "the " + " and the ".join(reached)
            raise BenchError(f"{element(line)[0]} in {top} reaches {where}, which the model cannot place")
        groups[reached[0]].append(line)
    return groups


def group_text(name, lines, side_nets, rails):
    used = sorted({node.upper() for line in lines for node in element(line)[1]} & set(rails))
    ports = list(side_nets) + used
    return ports, "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"])


class Circuit:
    """The top cell split into the model's blocks, with the nets that each group of wiring hangs on."""

    AMPLIFIER_SIDES = {"gate_chain": ("RFIN", "LG_OUT"), "degeneration": ("DEG",),
                       "tank": ("LOAD_LO", "LOAD_HI", "CAP_LO_EN", "CAP_HI_EN"), "cascode_source": ("CASC",)}
    BANK_SIDES = {"output": ("OUT_INT", "RFOUT", "TEST_OUT"), "amplifier": ("RFIN", "LOAD_LO", "LOAD_HI")}

    def __init__(self, path=TOP, sequencer=SEQUENCER):
        self.netlist = Netlist(path)
        self.sequencer = Path(sequencer)
        amplifier_ports, _ = self.netlist.subcircuit("aster_amplifier")
        rails = {port.upper() for port in amplifier_ports} - {"RFIN", "LOAD_LO", "LOAD_HI"}
        groups = partition(self.netlist, "aster_amplifier", {"lna_gm", "lna_cascode_bank"},
                           self.AMPLIFIER_SIDES, rails)
        if groups.pop("cascode_source"):
            raise BenchError("aster_amplifier has wiring on CASC, which the model cannot place")
        bank_ports, bank_body = self.netlist.subcircuit("aster_bank")
        bank_rails = {"VDD", "VSS"} | {port.upper() for port in bank_ports} - {"RFIN", "RFOUT", "TEST_OUT"}
        for line in bank_body:
            name, nodes, kind = element(line)
            if kind in ("lna_bias", "lna_sequencer"):
                bank_rails |= {node.upper() for node in nodes}
        bank_groups = partition(self.netlist, "aster_bank",
                                {"aster_amplifier", "lna_buffer", "lna_bias", "lna_detector", "lna_sequencer"},
                                self.BANK_SIDES, bank_rails - {"OUT_INT", "TEST_OUT"})
        if bank_groups.pop("amplifier"):
            raise BenchError("aster_bank has wiring on RFIN or a load, which the model cannot place")
        self.groups = {}
        for side, lines in [*groups.items(), *bank_groups.items()]:
            nets = (self.AMPLIFIER_SIDES | self.BANK_SIDES)[side]
            self.groups[side] = group_text(f"model_{side}", lines, nets, rails | bank_rails)
        if not self.groups["gate_chain"][1].count("coil") or not self.groups["degeneration"][1].count("coil"):
            raise BenchError("the gate chain or the degeneration has no coil in aster_amplifier")

    def instance(self, side, name, nets):
        ports, _ = self.groups[side]
        try:
            return f"{name} {' '.join(nets[port] for port in ports)} model_{side}"
        except KeyError as error:
            raise BenchError(f"the model's fixture has no net for {error} of model_{side}") from None

    def library(self):
        """Everything that the top cell file brings in besides the library cells, then its own subcircuits."""
        parts = []
        for path in self.netlist.includes:
            if path.stem in LIBRARY:
                continue
            try:
                parts.append(f"* {path.name}\n" + path.read_text())
            except OSError as error:
                raise BenchError(f"cannot read {path}, which {self.netlist.path.name} includes: {error.strerror}") from None
        # the top cell file leaves the sequencer's view to its testbench, and this one simulates its transistors
        try:
            parts.append(f"* {self.sequencer.name}\n" + self.sequencer.read_text())
        except OSError as error:
            raise BenchError(f"cannot read the sequencer's netlist {self.sequencer}: {error.strerror}") from None
        parts += [self.netlist.text("aster_amplifier"), self.netlist.text("aster_bank")]
        parts += [text for _, text in self.groups.values()]
        return "\n\n".join(parts) + "\n"


BAND_ENABLES = [f"en_{band.name}" for band in model.BANDS]


def segment_lines(band):
    """The active-low gate lines of a band cascode's segments, the first eighth's first."""
    return [f"en_{band.name}_n"] + [f"en_{band.name}_{segment}_n" for segment in model.SEGMENTS[1:]]


SEGMENT_LINES = [line for band in model.BANDS for line in segment_lines(band)]
BANK_LINES = " ".join([f"en_{band.name}_n" for band in model.BANDS]
                      + [f"en_{band.name}_{segment}_n" for band in model.BANDS for segment in model.SEGMENTS[1:]])
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def segment_widths(path=CASCODE_BANK):
    """Each band cascode's width by segment, from the devices between CASC and a load, keyed by their gate."""
    _, body = Netlist(path).subcircuit("lna_cascode_bank")
    widths = {}
    for line in body:
        name, nodes, kind = element(line)
        if len(nodes) != 4 or nodes[2].upper() != "CASC":
            continue
        gate = re.fullmatch(r"g(\w\w\w)(?:_(\d))?", nodes[1].lower())
        width = re.search(r"\sw=([0-9.eE+-]+)([fpnum]?)\b", line)
        if not gate or not width:
            raise BenchError(f"{name} in lna_cascode_bank sits on CASC with no band segment's gate or no width")
        segment = int(gate.group(2) or 0)
        band = widths.setdefault(gate.group(1), dict.fromkeys(model.SEGMENTS, 0.0))
        if segment not in band:
            raise BenchError(f"{name} in lna_cascode_bank is on a segment {segment} that no gain code moves")
        band[segment] += float(width.group(1)) * SI[width.group(2)]
    for band in model.BANDS:
        if not all(widths.get(band.name, {}).values()):
            raise BenchError(f"lna_cascode_bank lacks a segment of the {band.name} cascode")
    return widths


def write_segments(folder, widths):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [f" {segment} {width:.6e}" for segment, width in widths.items()]
    (folder / "segments.dat").write_text("\n".join([" segment width", *rows]) + "\n")


def levels(band, vdd):
    """The band's cascode whole on its load, as at full gain, and its follower on."""
    high = dict.fromkeys([f"en_{band.name}", "buf_" + band.follower + "_en", "det_en_n"], vdd)
    high |= {line: (0 if line in segment_lines(band) else vdd) for line in SEGMENT_LINES}
    nets = BAND_ENABLES + SEGMENT_LINES + ["buf_lo_en", "buf_hi_en", "det_en", "det_en_n"]
    return "\n".join(f"v{net} {net} 0 {high.get(net, 0)}" for net in nets)


RAILS = {"VDD": "vdd", "VSS": "0", "VSS_RF": "0", "VB_GM": "vb_gm", "IB_DET": "ib_det", "DET_EN": "det_en",
         "DET_EN_N": "det_en_n", "BUF_LO_EN": "buf_lo_en", "BUF_HI_EN": "buf_hi_en"}
RAILS |= {net.upper(): net for net in BAND_ENABLES + SEGMENT_LINES}


def supplies(band, vdd):
    return f"""vdd vdd 0 {{vdd}}
{levels(band, vdd)}
iref 0 iref 50u
rref iref 0 1meg
xbias iref vb_gm vb_sf_lo vb_sf_hi vb_sk_lo vb_sk_hi ib_det buf_lo_en buf_hi_en det_en vdd 0 lna_bias"""


def output_side(circuit):
    nets = RAILS | {"OUT_INT": "out_int", "RFOUT": "rfout", "TEST_OUT": "test_out"}
    return f"""{circuit.instance("output", "xoutput", nets)}
xdetector out_int ib_det det_en det_en_n test_out vdd 0 lna_detector
ctester test_out 0 10p
rtester test_out 0 1meg"""


def port(name, node, dc="0", coupled=False):
    # a coupled port reaches its node through a 1 F capacitor, so that a choke can carry the DC
    lines = []
    side = node
    if coupled:
        lines.append(f"ccouple_{name} {node} couple_{name} {COUPLING}")
        side = f"couple_{name}"
    lines.append(f"rsense_{name} {side} port_{name} {model.SENSE_OHMS} noisy=0")
    lines.append(f"vport_{name} port_{name} 0 dc {dc} ac 0")
    return "\n".join(lines)


def noise_outputs():
    """Where each noise density is read: across a port's sense resistor, or at the open gate chain."""
    coupled = {"casc_gm", "deg", "casc_bank", "load"}
    outputs = {"chain": "v(lg_open)"}
    for source, name in zip(model.NOISE_SOURCES[1:], ("lg", "casc_gm", "casc_bank", "load", "rfout")):
        outputs[source] = f"v({'couple_' if name in coupled else ''}{name}, port_{name})"
    return outputs


def blocks_deck(circuit, band, vdd):
    amplifier_nets = RAILS | {"RFIN": None, "LG_OUT": None}
    load = "load_" + band.follower
    follower_inputs = {"lo": "follower_in vdd", "hi": "vdd follower_in"}[band.follower]
    frequencies = [band.centre + offset for offset in model.OFFSETS]
    tank_nets = RAILS | {"LOAD_LO": "load_lo", "LOAD_HI": "load_hi", "CAP_LO_EN": "cap_lo_en", "CAP_HI_EN": "cap_hi_en"}
    excitations = {1: ("lg", "casc_bank", "follower_in"), 2: ("casc_gm", "load", "rfout"), 3: ("deg",)}
    vectors = model.ac_names(band)
    runs = []
    for run, names in excitations.items():
        runs += [f"alter @vport_{name}[acmag] = {int(name in names)}" for name in model.PORTS]
        runs += [f"ac lin {len(frequencies)} {frequencies[0]:.6g} {frequencies[-1]:.6g}",
                 f"wrdata ac{run}.dat {' '.join(vectors)}"]
    noise = []
    for name, output in noise_outputs().items():
        noise += [f"noise {output} vport_lg lin 1 {band.centre:.6g} {band.centre:.6g}",
                  f"wrdata noise_{name}.dat onoise_spectrum"]
    return f"""model blocks, {band.name} state
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "../top.spice"
.options sparse

{supplies(band, vdd)}

* gate chain, open at LG_OUT and driven at LG_OUT
vchain chain_emf 0 dc 0 ac 1
rchain chain_emf chain_open 50 noisy=0
cchain_pad chain_open 0 50f
{circuit.instance("gate_chain", "xchain_open", amplifier_nets | {"RFIN": "chain_open", "LG_OUT": "lg_open"})}
rchain_driven chain_driven 0 50 noisy=0
cchain_driven_pad chain_driven 0 50f
{circuit.instance("gate_chain", "xchain_driven", amplifier_nets | {"RFIN": "chain_driven", "LG_OUT": "lg_driven"})}
ichain 0 lg_driven dc 0 ac 1

* degeneration alone, with the bondwire on VSS_RF
{circuit.instance("degeneration", "xdeg_probe", RAILS | {"DEG": "deg_probe", "VSS_RF": "vss_rf"})}
.include "{BONDWIRE}"
ideg 0 deg_probe dc 0 ac 1

* transconductor, DC through chokes to its coil and to the cascode bank
xgm lg casc_gm deg vb_gm 0 lna_gm
{port("lg", "lg")}
lchoke_casc casc_gm casc_bank {CHOKE}
{port("casc_gm", "casc_gm", coupled=True)}
lchoke_deg deg deg_coil {CHOKE}
{circuit.instance("degeneration", "xdeg", RAILS | {"DEG": "deg_coil"})}
{port("deg", "deg", coupled=True)}

* cascode bank with its tanks
xcascode casc_bank load_lo load_hi {BANK_LINES} cap_lo_en cap_hi_en vdd 0 lna_cascode_bank
{circuit.instance("tank", "xtank", tank_nets)}
{port("casc_bank", "casc_bank", coupled=True)}
{port("load", load, coupled=True)}

* follower, its input at the level that the load coil holds
xbuffer {follower_inputs} vb_sf_lo vb_sf_hi vb_sk_lo vb_sk_hi out_int rfout vdd 0 lna_buffer
{port("follower_in", "follower_in", dc="{vdd}")}
{port("rfout", "rfout")}
{output_side(circuit)}

.control
set wr_vecnames
set wr_singlescale
op
wrdata op.dat i(lchoke_deg) v(casc_bank) v(vb_gm) v({load})
{chr(10).join(noise)}
{chr(10).join(runs)}
.endc
.end
"""


def tone_volts(dbm):
    """Open-circuit amplitude of a 50 ohm source that offers this power."""
    return math.sqrt(8 * 50 * 10 ** (dbm / 10) / 1000)


def two_tone_deck(circuit, band, vdd, tones, settle, window, dbm=TONE_DBM):
    load = "load_" + band.follower
    volts = tone_volts(dbm)
    step = 1 / (STEPS_PER_PERIOD * band.centre)
    return f"""model two-tone, {band.name} state, {(tones[1] - tones[0]) / 1e6:g} MHz spacing
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "../top.spice"
.options klu

{supplies(band, vdd)}

* two tones from 50 ohm
vtone_low tone_emf tone_mid dc 0 sin(0 {volts:.6g} {tones[0]:.9g})
vtone_high tone_mid 0 dc 0 sin(0 {volts:.6g} {tones[1]:.9g})
rtone tone_emf rfin 50
cpad_in rfin 0 50f

xamplifier rfin load_lo load_hi vb_gm {' '.join(BAND_ENABLES)} {BANK_LINES} vdd 0 vss_rf aster_amplifier
.include "{BONDWIRE}"
xbuffer load_lo load_hi vb_sf_lo vb_sf_hi vb_sk_lo vb_sk_hi out_int rfout vdd 0 lna_buffer
{output_side(circuit)}
rload rfout 0 50
cpad_out rfout 0 50f

.tran {step:.4g} {settle + window:.6g} 0 {step:.4g}
.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(tone_emf) v({load}) v(rfout)
run
wrdata two_tone.dat v(tone_emf) v({load}) v(rfout)
.endc
.end
"""


def s21_deck(band):
    return f"""model transistor S21, {band.name} state
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
.include "{Path(os.environ['PDK_ROOT']) / KIT_CELLS}"
.include "../top.spice"
.options sparse

vdd vdd 0 {{vdd}}
iref 0 iref 50u
rref iref 0 1meg
vband1 band1_drive 0 {{{band.code // 2}*vdd}}
vband0 band0_drive 0 {{{band.code % 2}*vdd}}
rband1 band1_drive band1 1k
rband0 band0_drive band0 1k
rgain1 gain1 0 1k
rgain0 gain0 0 1k
rtest test 0 1k
rstep step 0 1k
rrst rst_n 0 1k
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
cpad_in rfin 0 50f
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
cpad_out rfout 0 50f
ctester test_out 0 10p
rtester test_out 0 1meg
xdut rfin rfout test_out iref band1 band0 gain1 gain0 test step rst_n vdd 0 vss_rf aster_bank
.include "{BONDWIRE}"

.control
set wr_vecnames
set wr_singlescale
sp lin 1 {band.centre:.6g} {band.centre:.6g}
wrdata s21.dat s_2_1
.endc
.end
"""


def simulate(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode or found:
        cause = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {path}: {cause}; see {log}")
    return time.monotonic() - start


def run_band(folder, circuit, band, vdd, compare, compare_dbm):
    place = folder / band.name
    seconds = {}
    seconds[band.name, "blocks"] = simulate(place, "blocks", blocks_deck(circuit, band, vdd))
    seconds[band.name, "s21"] = simulate(place, "s21", s21_deck(band))
    tones = (band.centre - model.BENCH_SPACING / 2, band.centre + model.BENCH_SPACING / 2)
    seconds[band.name, "two_tone"] = simulate(place, "two_tone", two_tone_deck(circuit, band, vdd, tones, model.SETTLE, model.WINDOW))
    if compare:
        # tones at the centre and 1 MHz above it, so that every line is a whole number of MHz
        tones = (band.centre, band.centre + COMPARE_SPACING)
        deck = two_tone_deck(circuit, band, vdd, tones, COMPARE_SETTLE, COMPARE_WINDOW, compare_dbm)
        deck = deck.replace("../top.spice", "../../top.spice")
        seconds[band.name, "compare"] = simulate(place / "compare", "two_tone", deck)
    return seconds


def run(folder, bands, compare=False, compare_dbm=TONE_DBM, jobs=1):
    """Each band's simulations in its own folder, up to jobs bands at a time, one ngspice thread each."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    circuit = Circuit()
    widths = segment_widths()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.spice").write_text(circuit.library())
    for band in bands:
        write_segments(folder / band.name, widths[band.name])
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda band: run_band(folder, circuit, band, vdd, compare, compare_dbm), bands))
    seconds = {}
    for result in results:
        seconds.update(result)
    return seconds


def compared(folder, bands):
    """IIP3 of the transistors from the 1 MHz two-tone, from the cubic's coefficients and from the tones as read."""
    figures = {}
    for band in bands:
        time, source, load, output = model.read_two_tone(folder / band.name / "compare" / "two_tone.dat", band)
        low, high = band.centre, band.centre + COMPARE_SPACING
        lines = (2 * low - high, low, high, 2 * high - low)
        source = model.phasors(time, source, lines, COMPARE_SETTLE, COMPARE_WINDOW)
        output = model.phasors(time, output, lines, COMPARE_SETTLE, COMPARE_WINDOW)
        figures[f"iip3_{band.name}_transistor_dbm"] = min(model.intercepts(low, high, source, output, compressed=False))
        figures[f"iip3_{band.name}_transistor_tones_dbm"] = min(model.intercepts(low, high, source, output))
        figures[f"tone_{band.name}_transistor_out_dbm"] = power_dbm(output[low])
        figures[f"im3_{band.name}_transistor_out_dbm"] = power_dbm(max(output[lines[0]], output[lines[3]], key=abs))
    return figures


def power_dbm(amplitude):
    """Power of a line into the 50 ohm load."""
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * 50) * 1000)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's block simulations at one corner and print its figures.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--bands", nargs="+", choices=[band.name for band in model.BANDS],
                        default=[band.name for band in model.BANDS], help="bands to run")
    parser.add_argument("--compare", action="store_true",
                        help="also run a 1 MHz transistor two-tone in each band and print its IIP3")
    parser.add_argument("--compare-dbm", type=float, default=TONE_DBM,
                        help="available power of each tone of the 1 MHz two-tone, dBm")
    parser.add_argument("--jobs", type=int, default=JOBS, help="bands simulated at a time")
    arguments = parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT") if not os.environ.get(name)]
    if missing or not arguments.folder:
        print(f"model bench: {' '.join(missing) or 'the run folder'} not set; run it through signoff", file=sys.stderr)
        return 2
    folder = Path(arguments.folder) / "model"
    bands = [band for band in model.BANDS if band.name in arguments.bands]
    try:
        seconds = run(folder, bands, arguments.compare, arguments.compare_dbm, arguments.jobs)
        transistor = compared(folder, bands) if arguments.compare else {}
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for (band, name), value in seconds.items():
        print(f"{band} {name}: {value:.1f} s", file=sys.stderr)
    code = model.main([str(folder), "--bands", *arguments.bands])
    for name, value in transistor.items():
        print(f"{name} = {value:.4f}")
    return code


if __name__ == "__main__":
    sys.exit(main())
