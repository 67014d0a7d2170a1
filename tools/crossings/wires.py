"""Writes the wire-scaling capacitors of the read_fast_wires bench.

python3 tools/crossings/wires.py DECK EXTRACTED_ARRAY EXTRACTED_STRIP OUTPUT

Every capacitor of the schematics in ip/ is a wire estimate, every capacitor of the extracted array
on a wordline, a replica wordline, a bitline or the replica bitline is wire, and so is every
capacitor of the extracted column strip. Each gets a capacitor of (wire_scale - 1) times its value in
parallel, on the flat node names that ngspice gives the instances of DECK, so that the bench runs
with every such wire scaled by the parameter wire_scale. A capacitor of the strip on one of its
floating nets (dummy poly) is no wire of a signal and is only counted.
"""

import ast
import operator
import re
import sys
from collections import defaultdict
from pathlib import Path

IP = Path("ip")
EXTRACTED_ARRAY = "array"
EXTRACTED_STRIP = "column_strip"
KIT_DEVICE = "sky130_fd_pr__"
INCLUDE = (".include", ".inc")
ARRAY_WIRES = {
    "wordline": re.compile(r"^wl\d+$"),
    "replica wordline": re.compile(r"^rwl[ab]$"),
    "bitline": re.compile(r"^blb?\d+$"),
    "replica bitline": re.compile(r"^rbl$"),
}
STRIP_WIRE = "column strip"
FLOATING = "column strip floating net"
LEFT_OUT = {FLOATING}
FLOATING_NET = re.compile(r"^net_[\d_]+$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


class WireError(Exception):
    pass


class Subckt:
    def __init__(self, name, ports, defaults, source):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.source = source
        self.instances = []
        self.capacitors = []
        self.nodes = set()
        self.ties = set()

    def uses(self, node):
        return node == "0" or node in self.ports or node in self.nodes or node in self.ties

    def floating(self, node):
        return bool(FLOATING_NET.match(node)) and node not in self.ports and node not in self.nodes


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WireError(f"{path}: continuation without a line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [fold_case(line) for line in lines]


def fold_case(line):
    """SPICE ignores case, but the file name of an include is the file system's."""
    words = line.split(None, 1)
    if len(words) == 2 and words[0].lower() in INCLUDE:
        return f"{words[0].lower()} {words[1]}"
    return line.lower()


def split_params(tokens):
    positional = [token for token in tokens if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    return positional, params


def evaluate(text, scope):
    """A SPICE value: a number with its suffix, or a {} expression of numbers and parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    python = NUMBER.sub(lambda match: repr(spice_number(match.group(0))), text)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise WireError(f"cannot read the value {text}") from None
    return _value(tree.body, scope, text)


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise WireError(f"not a number: {text}")
    value = float(match.group(1) + (match.group(2) or ""))
    return value * SUFFIX.get((match.group(3) or "").lower(), 1.0)


def _value(node, scope, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in scope:
            raise WireError(f"unknown parameter {node.id} in {text}")
        return scope[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.left, scope, text), _value(node.right, scope, text))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.operand, scope, text))
    raise WireError(f"cannot read the value {text}")


def read_subckts(path, subckts):
    current = None
    for line in logical_lines(path):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current:
                raise WireError(f"{path}: .subckt {tokens[1]} inside {current.name}")
            ports, defaults = split_params(tokens[2:])
            current = Subckt(tokens[1], ports, defaults, path)
        elif tokens[0] == ".ends":
            if not current:
                raise WireError(f"{path}: .ends outside a subcircuit")
            if tokens[1:] and tokens[1] != current.name:
                raise WireError(f"{path}: .ends {tokens[1]} closes {current.name}")
            if current.name in subckts and subckts[current.name].source != path:
                raise WireError(f"{current.name} is defined in {subckts[current.name].source} and {path}")
            subckts[current.name] = current
            current = None
        elif current is None or tokens[0].startswith("."):
            continue
        elif tokens[0][0] == "c":
            if len(tokens) != 4:
                raise WireError(f"{path}: unread capacitor line: {line}")
            current.capacitors.append((tokens[0], tokens[1], tokens[2], tokens[3]))
        elif tokens[0][0] == "x":
            positional, params = split_params(tokens[1:])
            current.instances.append((tokens[0], positional[:-1], positional[-1], params))
            current.nodes.update(positional[:-1])
        elif tokens[0][0] == "r" and "0" in tokens[1:3]:
            # the extraction ties every floating net to ground through a resistor, which is no use of it
            current.ties.update(tokens[1:3])
        elif tokens[0][0] in "mrdlvi":
            current.nodes.update(tokens[1:5 if tokens[0][0] == "m" else 3])
        else:
            raise WireError(f"{path}: unread line: {line}")
    if current:
        raise WireError(f"{path}: {current.name} has no .ends")


def top_instances(deck, skip):
    """The subcircuit instances outside any .subckt of the deck and the files it includes."""
    instances = []
    files = [Path(deck)]
    while files:
        path = files.pop(0)
        depth = 0
        for index, line in enumerate(logical_lines(path)):
            tokens = line.split()
            if index == 0 and path == Path(deck):
                continue
            if tokens[0] in INCLUDE:
                target = Path(tokens[1].strip("'\""))
                if target != Path(skip):
                    files.append(target)
            elif tokens[0] == ".subckt":
                depth += 1
            elif tokens[0] == ".ends":
                depth -= 1
            elif depth == 0 and tokens[0][0] == "x":
                positional, params = split_params(tokens[1:])
                instances.append((tokens[0], positional[:-1], positional[-1], params))
    return instances


def walk(subckts, instance, parent, prefix, scope, found):
    name, nodes, cell, params = instance
    if cell not in subckts:
        if not cell.startswith(KIT_DEVICE):
            raise WireError(f"{prefix}{name} is an instance of {cell}, which no file defines")
        return
    subckt = subckts[cell]
    if len(nodes) != len(subckt.ports):
        raise WireError(f"{prefix}{name} has {len(nodes)} nodes for the {len(subckt.ports)} ports of {cell}")
    own = f"{prefix}{name}"
    mapping = {port: parent(node) for port, node in zip(subckt.ports, nodes)}
    local = {}
    for key, text in subckt.defaults.items():
        local[key] = evaluate(text, local)
    for key, text in params.items():
        local[key] = evaluate(text, scope)

    def flat(node):
        return "0" if node == "0" else mapping.get(node, f"{own}.{node}")

    for capacitor, first, second, text in subckt.capacitors:
        if cell == EXTRACTED_ARRAY:
            group = next((group for group, pattern in ARRAY_WIRES.items()
                          if pattern.match(first) or pattern.match(second)), None)
            if group is None:
                continue
        elif cell == EXTRACTED_STRIP:
            group = FLOATING if subckt.floating(first) or subckt.floating(second) else STRIP_WIRE
        else:
            group = f"{cell} wire estimate"
        for node in (first, second):
            if not subckt.uses(node) and not (group == FLOATING and subckt.floating(node)):
                raise WireError(f"{own}: {capacitor} ends on {node}, which no device of {cell} uses")
        ends = flat(first), flat(second)
        if ends[0] != ends[1]:
            found.append((group, f"{own}.{capacitor}", ends[0], ends[1], evaluate(text, local)))
    for child in subckt.instances:
        walk(subckts, child, flat, f"{own}.", local, found)


def wire_capacitors(deck, array, strip, output, ip=IP):
    subckts = {}
    for path in sorted(Path(ip).glob("*.sp")):
        read_subckts(path, subckts)
    for extracted, cell in ((array, EXTRACTED_ARRAY), (strip, EXTRACTED_STRIP)):
        extracted_cells = {}
        read_subckts(extracted, extracted_cells)
        if cell not in extracted_cells:
            raise WireError(f"{extracted} has no subcircuit {cell}")
        subckts[cell] = extracted_cells[cell]
    found = []
    for instance in top_instances(deck, output):
        walk(subckts, instance, lambda node: node, "", {}, found)
    for cell, groups in ((EXTRACTED_ARRAY, ARRAY_WIRES), (EXTRACTED_STRIP, {STRIP_WIRE})):
        if not any(group in groups for group, *_ in found):
            raise WireError(f"no capacitor of the extracted {cell} was found through {deck}")
    return found


def note(group):
    return ", left out" if group in LEFT_OUT else ""


def write(found, deck, array, strip, output):
    totals = defaultdict(lambda: [0, 0.0])
    for group, _, _, _, value in found:
        totals[group][0] += 1
        totals[group][1] += value
    lines = [f"* generated by tools/crossings/wires.py from ip/*.sp, {array}, {strip} and {deck}; do not edit",
             "* capacitors and their sum in fF, by group"]
    for group in sorted(totals):
        count, total = totals[group]
        lines.append(f"* {group}: {count}, {total * 1e15:.3f}{note(group)}")
    scaled = [capacitor for capacitor in found if capacitor[0] not in LEFT_OUT]
    for index, (_, origin, first, second, value) in enumerate(scaled):
        lines.append(f"cwire{index} {first} {second} {{(wire_scale-1)*{value:.6g}}} $ {origin}")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    return totals


def main(argv):
    if len(argv) != 5:
        print("usage: python3 tools/crossings/wires.py DECK EXTRACTED_ARRAY EXTRACTED_STRIP OUTPUT",
              file=sys.stderr)
        return 2
    deck, array, strip, output = argv[1:]
    try:
        found = wire_capacitors(deck, array, strip, output)
    except (WireError, OSError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    totals = write(found, deck, array, strip, output)
    for group in sorted(totals):
        count, total = totals[group]
        print(f"{group}: {count} capacitors, {total * 1e15:.3f} fF{note(group)}")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
