import argparse
import os
import re
import sys
from pathlib import Path

from aster.netlist import SUPPLIES, NetlistError, Names, connect, read_design, read_kit


class Cell:

    def __init__(self, name):
        self.name = name
        self.inputs = []
        self.outputs = {}
        self.flip_flop = None


# a closing brace, or a name followed by a group, a complex attribute or a simple attribute
LIBERTY_TOKEN = re.compile(r'\s*(?:/\*.*?\*/\s*)*(\}|([A-Za-z_][\w.]*)\s*(?:\(([^)]*)\)\s*(\{|;)?|'
                           r':\s*("(?:[^"\\]|\\.)*"|[^;\n]*)\s*;?))', re.S)


def liberty_groups(text, start):
    """The attributes and child groups of the group whose body opens at text[start]."""
    attributes = {}
    groups = []
    position = start + 1
    while True:
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"cannot read the Liberty text near character {position}")
        position = match.end()
        if match.group(1) == "}":
            return attributes, groups, position
        key = match.group(2)
        if match.group(4) == "{":
            child_attributes, child_groups, position = liberty_groups(text, position - 1)
            groups.append((key, match.group(3).strip().strip('"'), child_attributes, child_groups))
        elif match.group(5) is not None:
            attributes[key] = match.group(5).strip().strip('"')


def read_liberty(path, names):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read Liberty file {path}: {error}")
    cells = {}
    for name in sorted(set(names)):
        match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
        if not match:
            raise NetlistError(f"cell {name} is not in the Liberty file {path}")
        _, groups, _ = liberty_groups(text, match.end() - 1)
        cell = Cell(name)
        for kind, argument, attributes, _ in groups:
            if kind == "pin":
                direction = attributes.get("direction")
                if direction == "input":
                    cell.inputs.append(argument.upper())
                elif direction == "output":
                    if "function" not in attributes:
                        raise NetlistError(f"output {argument} of {name} has no function in the Liberty file")
                    cell.outputs[argument.upper()] = attributes["function"]
                else:
                    raise NetlistError(f"pin {argument} of {name} is {direction}, which has no event model")
            elif kind == "ff":
                states = [state.strip() for state in argument.split(",")]
                cell.flip_flop = (states, attributes)
            elif kind in ("latch", "statetable", "bus", "bundle"):
                raise NetlistError(f"cell {name} has a {kind}, which has no event model")
        if not cell.outputs:
            raise NetlistError(f"cell {name} has no output in the Liberty file")
        cells[name] = cell
    return cells


def parse_function(text):
    """A Liberty function as nested tuples: ('pin', NAME), ('const', 0|1), ('not', x), ('and'|'or'|'xor', x, y)."""
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'()&*|+^]", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise NetlistError(f"cannot read the Liberty function '{text}'")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        left = product()
        while peek() in ("|", "+"):
            take()
            left = ("or", left, product())
        return left

    def product():
        left = exclusive()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")", "^")):
            if peek() in ("&", "*"):
                take()
            left = ("and", left, exclusive())
        return left

    def exclusive():
        left = factor()
        while peek() == "^":
            take()
            left = ("xor", left, factor())
        return left

    def factor():
        token = take() if peek() is not None else None
        if token == "!":
            value = ("not", factor())
        elif token == "(":
            value = either()
            if peek() != ")":
                raise NetlistError(f"unbalanced parentheses in the Liberty function '{text}'")
            take()
        elif token in ("0", "1"):
            value = ("const", int(token))
        elif token and re.match(r"[A-Za-z_]", token):
            value = ("pin", token.upper())
        else:
            raise NetlistError(f"cannot read the Liberty function '{text}'")
        while peek() == "'":
            take()
            value = ("not", value)
        return value

    tree = either()
    if position != len(tokens):
        raise NetlistError(f"cannot read the Liberty function '{text}'")
    return tree


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def truth_table(tree, inputs):
    """d_lut's table, whose first input is the least significant bit of the row."""
    rows = []
    for row in range(2 ** len(inputs)):
        values = {pin: (row >> bit) & 1 for bit, pin in enumerate(inputs)}
        rows.append(str(evaluate(tree, values)))
    return "".join(rows)


class Writer:

    def __init__(self, name, ports, delay, edge, threshold, high):
        self.name = name
        self.ports = ports
        self.delay = delay
        self.nets = Names(list(ports) + list(SUPPLIES))
        self.logic = {}
        self.models = {}
        self.lines = {"bridges in": [], "logic": [], "bridges out": [], "drivers": []}
        self.bridge_in = self.model("bridge_in", f"adc_bridge in_low={threshold} in_high={threshold} "
                                                 "rise_delay=1p fall_delay=1p")
        self.bridge_out = self.model("bridge_out", f"dac_bridge out_low=0 out_high={high} "
                                                   f"t_rise={edge} t_fall={edge}")

    def model(self, key, text):
        name = f"{self.name}_{key}"
        self.models.setdefault(name, f".model {name} {text}")
        return name

    def logic_net(self, net):
        if net not in self.logic:
            self.logic[net] = self.nets.unique(f"{net}_logic")
        return self.logic[net]

    def lut(self, instance, tree, nets, output):
        inputs = sorted(pins_of(tree))
        if not inputs:
            kind = "d_pullup" if evaluate(tree, {}) else "d_pulldown"
            self.lines["logic"].append(f"a{instance} {output} {self.model(kind, kind)}")
            return
        table = truth_table(tree, inputs)
        model = self.model(f"lut_{table}",
                           f'd_lut table_values="{table}" rise_delay={self.delay} fall_delay={self.delay}')
        nodes = " ".join(nets[pin] for pin in inputs)
        self.lines["logic"].append(f"a{instance} [{nodes}] {output} {model}")

    def port_node(self, instance, text, nets, what):
        """A flip-flop port as one logic net, inverted with ~ or made by a gate of its own."""
        tree = parse_function(text)
        if tree[0] == "pin":
            return nets[tree[1]]
        if tree[0] == "not" and tree[1][0] == "pin":
            return "~" + nets[tree[1][1]]
        node = self.nets.unique(f"{instance}_{what}_logic")
        self.lut(f"{instance}_{what}", tree, nets, node)
        return node

    def flip_flop(self, instance, cell, nets, outputs):
        states, attributes = cell.flip_flop
        for key in ("clocked_on", "next_state"):
            if key not in attributes:
                raise NetlistError(f"the flip-flop of {cell.name} has no {key} in the Liberty file")
        if "clear" in attributes and "preset" in attributes:
            raise NetlistError(f"{cell.name} has both clear and preset, which d_dff resolves otherwise")
        data = self.port_node(instance, attributes["next_state"], nets, "data")
        clock = self.port_node(instance, attributes["clocked_on"], nets, "clock")
        reset = self.port_node(instance, attributes["clear"], nets, "reset") if "clear" in attributes else "NULL"
        set_ = self.port_node(instance, attributes["preset"], nets, "set") if "preset" in attributes else "NULL"
        out = inverted = "NULL"
        for pin, function in cell.outputs.items():
            if function.strip() == states[0]:
                out = outputs[pin]
            elif len(states) > 1 and function.strip() == states[1]:
                inverted = outputs[pin]
            else:
                raise NetlistError(f"output {pin} of {cell.name} is '{function}', not a state of its flip-flop")
        model = self.model("flip_flop", f"d_dff clk_delay={self.delay} set_delay={self.delay} "
                                        f"reset_delay={self.delay} rise_delay={self.delay} fall_delay={self.delay}")
        self.lines["logic"].append(f"a{instance} {data} {clock} {set_} {reset} {out} {inverted} {model}")

    def text(self, source, kit_path):
        lines = [
            f"* Generated by the Makefile from {source} with aster.event. Do not edit.",
            "* The cells that drive the ports are the kit's transistors, and the logic behind them runs as",
            "* XSPICE gates with bridges at both sides.",
            f".include {kit_path}",
            "",
            f".subckt {self.name} {' '.join(list(self.ports) + list(SUPPLIES))}",
        ]
        for section, body in self.lines.items():
            if not body:
                continue
            lines.append(f"* {section}")
            lines += body
        lines += [*sorted(self.models.values()), f".ends {self.name}", ""]
        return "\n".join(lines)


def build(design, kit, liberty_path, top=None, order=None, name=None, delay="100p", edge="200p",
          threshold="{vdd/2}", high="{vdd}"):
    module_name, ports, cells = connect(design, kit, top, order)
    liberty = read_liberty(liberty_path, [kind for _, kind, _ in cells])
    port_set = set(ports)

    # cells that drive a port stay transistors
    drivers = set()
    driven = {}
    for instance, kind, pins in cells:
        for pin in liberty[kind].outputs:
            if pin not in pins:
                raise NetlistError(f"cell {instance}: output {pin} of {kind} is not connected")
            if pins[pin] in driven:
                raise NetlistError(f"net {pins[pin]} has two drivers, {driven[pins[pin]]} and {instance}")
            driven[pins[pin]] = instance
            if pins[pin] in port_set:
                drivers.add(instance)
    if not drivers:
        raise NetlistError(f"no cell of module {module_name} drives a port")

    writer = Writer(name or f"{module_name}_event", ports, delay, edge, threshold, high)
    analog = set(port_set)
    for instance, kind, pins in cells:
        if instance in drivers:
            analog.update(pins[pin] for pin in liberty[kind].outputs)
    logic_inputs = set()
    analog_inputs = set()
    for instance, kind, pins in cells:
        inputs = {pins[pin] for pin in liberty[kind].inputs}
        (analog_inputs if instance in drivers else logic_inputs).update(inputs)
    for net in sorted(logic_inputs & analog, key=lambda net: (net not in port_set, ports.index(net) if net in port_set else net)):
        writer.lines["bridges in"].append(f"abridge_{net} [{net}] [{writer.logic_net(net)}] {writer.bridge_in}")
    for net in sorted(analog_inputs - analog):
        writer.lines["bridges out"].append(f"abridge_{net} [{writer.logic_net(net)}] [{net}] {writer.bridge_out}")
        analog.add(net)

    for instance, kind, pins in cells:
        cell = liberty[kind]
        if instance in drivers:
            writer.lines["drivers"].append(f"X{instance} {' '.join(pins.values())} {kind}")
            continue
        nets = {pin: writer.logic_net(pins[pin]) for pin in cell.inputs}
        outputs = {pin: writer.logic_net(pins[pin]) for pin in cell.outputs}
        if cell.flip_flop:
            writer.flip_flop(instance, cell, nets, outputs)
        elif len(cell.outputs) != 1:
            raise NetlistError(f"cell {instance}: {kind} has {len(cell.outputs)} outputs and no flip-flop")
        else:
            (pin, function), = cell.outputs.items()
            tree = parse_function(function)
            unknown = pins_of(tree) - set(cell.inputs)
            if unknown:
                raise NetlistError(f"function of {kind} names {sorted(unknown)}, which are not its inputs")
            writer.lut(instance, tree, nets, outputs[pin])
    return module_name, writer


def write(path, text):
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m aster.event",
        description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit whose logic runs event-driven.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("--kit", required=True, help="the kit's standard cell SPICE file")
    parser.add_argument("--liberty", required=True, help="the kit's Liberty file, for each cell's function")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the top module)")
    parser.add_argument("--name", help="subcircuit name (default: the module's name with _event)")
    parser.add_argument("--ports", help="subcircuit port order, VDD and VSS left out")
    parser.add_argument("--source", help="RTL named in the header (default: the module's source)")
    parser.add_argument("--delay", default="100p", help="delay of every gate and flip-flop")
    parser.add_argument("--edge", default="200p", help="rise and fall time where the logic drives a transistor")
    args = parser.parse_args(argv)
    try:
        kit = read_kit(args.kit)
        design = read_design(args.json)
        order = args.ports.split() if args.ports else None
        try:
            module_name, writer = build(design, kit, args.liberty, args.top, order, args.name,
                                        args.delay, args.edge)
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise NetlistError(f"{args.json} is not a Yosys JSON netlist of kit cells: {error!r}")
        source = args.source or design["modules"][module_name].get("attributes", {}).get("src", args.json)
        write(args.output, writer.text(source.split(":")[0], args.kit))
    except NetlistError as error:
        for problem in str(error).splitlines():
            print(f"aster.event: error: {problem}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"aster.event: error: cannot write {args.output}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
