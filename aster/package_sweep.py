import argparse
import re
import sys
from pathlib import Path

from aster.records import RecordError, add_record_options, grid, read_figures, run_status, run_time

BANDS = {"1g9": "1.9 GHz", "2g4": "2.4 GHz", "3g5": "3.5 GHz", "5g2": "5.2 GHz"}
RUN = re.compile(r"^(?P<corner>.+)_vss_bondwire_(?P<henry>[0-9.]+)(?P<unit>n?)$")

# the package rows of signoff/aster_bank.toml
K_LEAST = 1.0
S21_LEAST = 10.0
S11_MOST = -10.0


def figure_names(band):
    return [f"k_min_{band}", f"k_min_ghz_{band}", f"s11_{band}", f"s21_{band}"]


def nanohenry(text):
    return float(text[:-1]) if text.endswith("n") else float(text) * 1e9


def runs(folder):
    """run logs by corner and VSS bondwire in nH"""
    found = {}
    for log in Path(folder).glob("spec/package/*/run.log"):
        match = RUN.match(log.parent.name)
        if match:
            found[match["corner"], nanohenry(match["henry"] + match["unit"])] = log
    return found


def misses(values, band):
    missed = []
    if values[f"k_min_{band}"] < K_LEAST:
        missed.append(f"K {values[f'k_min_{band}']:.2f}")
    if values[f"s21_{band}"] < S21_LEAST:
        missed.append(f"S21 {values[f's21_{band}']:.2f} dB")
    if values[f"s11_{band}"] > S11_MOST:
        missed.append(f"S11 {values[f's11_{band}']:.2f} dB")
    return missed


def sweep(folder, corners, inductances):
    """Rows of corner, nH, band and figures, the points that miss a row, the points without figures, and the
    largest nH up to which every row holds at each corner."""
    logs = runs(folder)
    rows, missed, broken, largest = [], [], [], {}
    for corner in corners:
        holding = True
        for henry in inductances:
            log = logs.get((corner, henry))
            try:
                if log is None:
                    raise RecordError("no run folder")
                values = read_figures(log, [name for band in BANDS for name in figure_names(band)])
            except RecordError as error:
                broken.append((corner, henry, str(error)))
                holding = False
                continue
            causes = []
            for band in BANDS:
                causes += [f"{BANDS[band]} {miss}" for miss in misses(values, band)]
                rows.append((corner, henry, band, values))
            if causes:
                missed.append((corner, henry, ", ".join(causes)))
                holding = False
            elif holding:
                largest[corner] = henry
    return rows, missed, broken, largest


def text_table(rows):
    lines = ["corner vss_nh band k_min k_min_ghz s11_db s21_db"]
    for corner, henry, band, values in rows:
        lines.append(f"{corner} {henry:g} {band} " + " ".join(f"{values[name]:.2f}" for name in figure_names(band)))
    return "\n".join(lines)


def document(rows, missed, broken, largest, corners, inductances, command, commit, seconds, status):
    header = ["Corner", "VSS (nH)", "State", "Least K", "At (GHz)", "S11 (dB)", "S21 (dB)"]
    body = [[corner, f"{henry:g}", BANDS[band]] + [f"{values[name]:.2f}" for name in figure_names(band)]
            for corner, henry, band, values in rows]
    listed = ", ".join(f"{henry:g}" for henry in inductances)
    holds = []
    for corner in corners:
        if corner in largest:
            beyond = " (the end of the sweep)" if largest[corner] == inductances[-1] else ""
            holds.append(f"- {corner}: every package row holds from 0 up to {largest[corner]:g} nH{beyond}.")
        else:
            holds.append(f"- {corner}: no point from the start of the sweep holds every package row.")
    if missed:
        failed = ["The following points miss a package row.", ""]
        failed += [f"- {corner}, {henry:g} nH: {cause}" for corner, henry, cause in missed]
    else:
        failed = ["Every point holds every package row."]
    if broken:
        failed += ["", "The following points gave no figures, and no inductance above them counts as holding.", ""]
        failed += [f"- {corner}, {henry:g} nH: {cause}" for corner, henry, cause in broken]
    if status and missed:
        failed += ["", f"signoff sim ended with {status}, as it does when a point misses a row."]
    elif status:
        failed += ["", f"signoff sim ended with {status} although no point missed a row, so the run is in doubt."]
    lines = [
        "Package sweep",
        "=============",
        "",
        "This document is written by ``make package-sweep`` (aster/package_sweep.py). Edit the generator, not this file.",
        "",
        "The package testbench runs aster_bank through the package model with its supply ground bondwire swept, "
        "while the VDD bondwire stays at 1 nH and the VSS_RF bondwire at 0.3 nH. Each state prints the least "
        "Rollett K from 0.1 to 10 GHz and the frequency where it lies, the worst S11 over the band centre plus or "
        f"minus 50 MHz, and S21 at the centre. The package rows ask for K above {K_LEAST:g}, S21 of "
        f"{S21_LEAST:g} dB or more and S11 of {S11_MOST:g} dB or better in every state. lna_gm, "
        "lna_cascode_bank and lna_buffer are extracted and the other blocks are on the schematic.",
        "",
        "Running",
        "-------",
        "",
        f"``make package-sweep`` runs ``{command}``, keeps the run folders in build/package_sweep/run, and then "
        "writes this document. ``make package-sweep-table`` prints the table again from the kept folders.",
        "",
        "Results",
        "-------",
        "",
        f"One run on commit {commit}, at {listed} nH on VSS, which took {seconds}.",
        "",
        *holds,
        "",
        *grid(header, body),
        "",
        *failed,
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Package rows against the inductance of the supply ground bondwire.")
    parser.add_argument("folder", help="the signoff run folder of the package bench")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--inductances", required=True, help="VSS bondwire values as swept, with commas between them")
    add_record_options(parser)
    arguments = parser.parse_args(argv)
    try:
        inductances = sorted(nanohenry(value) for value in arguments.inductances.split(","))
    except ValueError:
        print(f"package sweep: inductances {arguments.inductances} do not parse", file=sys.stderr)
        return 1
    corners = arguments.corners.split(",")
    rows, missed, broken, largest = sweep(arguments.folder, corners, inductances)
    print(text_table(rows))
    for corner, henry, cause in missed:
        print(f"missed: {corner} {henry:g} nH: {cause}")
    for corner, henry, cause in broken:
        print(f"no figures: {corner} {henry:g} nH: {cause}")
    for corner in corners:
        print(f"largest: {corner} {largest[corner]:g} nH" if corner in largest else f"largest: {corner} none")
    status = run_status(arguments)
    if arguments.document:
        Path(arguments.document).write_text(document(rows, missed, broken, largest, corners, inductances,
                                                     arguments.command, arguments.commit, run_time(arguments), status))
    return 1 if broken or (status and not missed) else 0


if __name__ == "__main__":
    sys.exit(main())
