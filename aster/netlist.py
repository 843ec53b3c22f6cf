import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_kit(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read kit cell file {path}: {error}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            cells[words[1].lower()] = pins
    if not cells:
        raise NetlistError(f"kit cell file {path} holds no .subckt")
    return cells


def read_design(path):
    try:
        design = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read netlist {path}: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no modules: not a Yosys JSON netlist")
    return design


def is_set(value):
    if isinstance(value, str):
        return value.strip("0") != ""
    return bool(value)


def find_top(design, name):
    modules = design["modules"]
    if name:
        if name not in modules:
            raise NetlistError(f"module {name} is not in the netlist")
        return name, modules[name]
    tops = [key for key, module in modules.items() if is_set(module.get("attributes", {}).get("top"))]
    if not tops:
        tops = [key for key, module in modules.items()
                if not is_set(module.get("attributes", {}).get("blackbox"))]
    if len(tops) != 1:
        raise NetlistError(f"cannot tell the top module among {sorted(modules)}: give --top")
    return tops[0], modules[tops[0]]


def legal_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


class Names:
    def __init__(self, taken=()):
        self.taken = {name.lower() for name in taken}

    def unique(self, base):
        name = base
        count = 1
        while name.lower() in self.taken:
            count += 1
            name = f"{base}_{count}"
        self.taken.add(name.lower())
        return name


def port_bits(module):
    netnames = module.get("netnames", {})
    bits = []
    for port, entry in module.get("ports", {}).items():
        width = len(entry["bits"])
        wire = netnames.get(port, {})
        offset = wire.get("offset", 0)
        upto = is_set(wire.get("upto", 0))
        named = []
        for position, bit in enumerate(entry["bits"]):
            if width == 1:
                named.append((legal_name(port).upper(), bit))
            else:
                index = offset + (width - 1 - position if upto else position)
                named.append((f"{legal_name(port).upper()}{index}", bit))
        bits.extend(reversed(named))
    return bits


def wire_names(module):
    # prefer public wire names for internal nets
    names = {}
    for wire, entry in sorted(module.get("netnames", {}).items()):
        if is_set(entry.get("hide_name", 0)) or wire.startswith("$"):
            continue
        bits = entry.get("bits", [])
        offset = entry.get("offset", 0)
        upto = is_set(entry.get("upto", 0))
        for position, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if len(bits) == 1:
                names[bit] = legal_name(wire)
            else:
                index = offset + (len(bits) - 1 - position if upto else position)
                names[bit] = legal_name(f"{wire}_{index}")
    return names


def connect(design, kit, top=None, order=None):
    """The top module's ports, then each cell as its instance name, type and nets in kit pin order."""
    name, module = find_top(design, top)
    problems = []
    nets = {}
    net_names = Names(SUPPLIES)
    cell_names = Names()

    # subcircuit ports
    ports = []
    for port, bit in port_bits(module):
        if isinstance(bit, str):
            problems.append(f"port {port} is tied to constant '{bit}': map it to a tie cell")
            continue
        if bit in nets:
            problems.append(f"ports {nets[bit]} and {port} share one net: insert a buffer")
            continue
        nets[bit] = net_names.unique(port)
        ports.append(nets[bit])
    if order:
        wanted = [port.upper() for port in order]
        found = [port.upper() for port in ports]
        for port in sorted(set(wanted) - set(found)):
            problems.append(f"port {port} is not a port bit of module {name}")
        for port in sorted(set(found) - set(wanted)):
            problems.append(f"port bit {port} of module {name} is missing from --ports")
        ports = wanted

    # cell instances
    internal = wire_names(module)
    cells = []
    hidden = 0
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if is_set(cell.get("hide_name", 0)) or cell_name.startswith("$"):
            hidden += 1
            instance = cell_names.unique(f"U{hidden}")
        else:
            instance = cell_names.unique(legal_name(cell_name))
        if kind.lower() not in kit:
            problems.append(f"cell {cell_name}: type {kind} is not in the kit cell file")
            continue
        kit_pins = kit[kind.lower()]
        signal_pins = {pin.upper() for pin in kit_pins if pin.upper() not in SUPPLIES}
        connections = {pin.upper(): bits for pin, bits in cell.get("connections", {}).items()
                       if pin.upper() not in SUPPLIES}
        for pin in sorted(set(connections) - signal_pins):
            problems.append(f"cell {cell_name}: pin {pin} is not on kit subcircuit {kind}")
        for pin in sorted(signal_pins - set(connections)):
            problems.append(f"cell {cell_name}: pin {pin} of {kind} is not connected")
        pins = {}
        for pin in kit_pins:
            if pin.upper() in SUPPLIES:
                pins[pin.upper()] = pin.upper()
                continue
            bits = connections.get(pin.upper())
            if bits is None:
                continue
            if len(bits) != 1:
                problems.append(f"cell {cell_name}: pin {pin} has {len(bits)} bits, not one")
                continue
            bit = bits[0]
            if bit in ("0", "1"):
                problems.append(f"cell {cell_name}: pin {pin} is tied to constant '{bit}' "
                                "with no tie cell")
                continue
            if isinstance(bit, str):
                problems.append(f"cell {cell_name}: pin {pin} is not connected")
                continue
            if bit not in nets:
                nets[bit] = net_names.unique(internal.get(bit, f"n{bit}"))
            pins[pin.upper()] = nets[bit]
        cells.append((instance, kind, pins))

    if problems:
        raise NetlistError("\n".join(problems))
    return name, ports, cells


def build(design, kit, top=None, order=None):
    name, ports, cells = connect(design, kit, top, order)
    instances = [f"X{instance} {' '.join(pins.values())} {kind}" for instance, kind, pins in cells]
    return name, ports + list(SUPPLIES), instances


def write(path, name, ports, instances, kit_path, source):
    lines = [
        f"* Generated by the Makefile from {source}. Do not edit.",
        f".include {kit_path}",
        "",
        f".subckt {name} {' '.join(ports)}",
        *instances,
        f".ends {name}",
        "",
    ]
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text("\n".join(lines))
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m aster.netlist",
        description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("--kit", required=True, help="the kit's standard cell SPICE file")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the top module)")
    parser.add_argument("--ports", help="subcircuit port order, VDD and VSS left out")
    parser.add_argument("--source", help="RTL named in the header (default: the module's source)")
    args = parser.parse_args(argv)
    try:
        kit = read_kit(args.kit)
        design = read_design(args.json)
        order = args.ports.split() if args.ports else None
        try:
            name, ports, instances = build(design, kit, args.top, order)
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise NetlistError(f"{args.json} is not a Yosys JSON netlist: {error!r}")
        source = args.source or design["modules"][name].get("attributes", {}).get("src", args.json)
        write(args.output, name, ports, instances, args.kit, source.split(":")[0])
    except NetlistError as error:
        for problem in str(error).splitlines():
            print(f"aster.netlist: error: {problem}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"aster.netlist: error: cannot write {args.output}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
