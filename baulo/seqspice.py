"""Turn a gate-level netlist of baulo_seq into a SPICE subcircuit of extracted kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "VCCD", "VPB": "VCCD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"

IDENT = r"[A-Za-z_][A-Za-z0-9_$]*"
RANGE = r"\[\s*(\d+)\s*:\s*(\d+)\s*\]"


class NetlistError(Exception):
    pass


# Verilog reader

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def split_statements(body):
    statements = []
    for raw in body.split(";"):
        statement = " ".join(raw.split())
        if statement:
            statements.append(statement)
    return statements


def parse_verilog(text):
    """Return (name, ports, widths, directions, instances, aliases)."""
    text = strip_comments(text)
    if "\\" in text:
        where = text[text.index("\\"):][:40].split()[0]
        raise NetlistError(f"escaped identifier {where!r} is not supported")

    modules = re.findall(r"\bmodule\b", text)
    if len(modules) != 1:
        raise NetlistError(f"expected exactly one module, found {len(modules)}")
    match = re.search(r"\bmodule\s+(" + IDENT + r")\s*\(([^)]*)\)\s*;(.*)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError("cannot find the module header")
    name, header, body = match.group(1), match.group(2), match.group(3)
    ports = [port.strip() for port in header.split(",") if port.strip()]
    for port in ports:
        if not re.fullmatch(IDENT, port):
            raise NetlistError(f"unsupported port expression {port!r}")

    widths = {}
    directions = {}
    instances = []
    aliases = []
    declaration = re.compile(r"(input|output|inout|wire)\s+(?:" + RANGE + r"\s+)?(" + IDENT + r"(?:\s*,\s*" + IDENT + r")*)$")
    instance = re.compile(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)$")
    assign = re.compile(r"assign\s+(.+?)\s*=\s*(.+)$")

    for statement in split_statements(body):
        found = declaration.fullmatch(statement)
        if found:
            kind, msb, lsb, names = found.groups()
            bits = None
            if msb is not None:
                msb, lsb = int(msb), int(lsb)
                if lsb > msb:
                    raise NetlistError(f"ascending range in {statement!r} is not supported")
                bits = (msb, lsb)
            for net in (item.strip() for item in names.split(",")):
                if net in widths and widths[net] != bits:
                    raise NetlistError(f"conflicting declarations of {net}")
                widths[net] = bits
                if kind != "wire":
                    if kind == "inout":
                        raise NetlistError(f"inout port {net} is not supported")
                    directions[net] = kind
            continue

        found = assign.fullmatch(statement)
        if found:
            left, right = found.groups()
            aliases.append((parse_net(left, statement), parse_net(right, statement)))
            continue

        found = instance.fullmatch(statement)
        if found:
            cell, label, connections = found.groups()
            if cell in ("module", "parameter", "localparam", "reg", "always", "initial"):
                raise NetlistError(f"unsupported statement {statement[:60]!r}")
            instances.append((cell, label, parse_connections(connections, statement)))
            continue

        raise NetlistError(f"unsupported statement {statement[:60]!r}")

    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return name, ports, widths, directions, instances, aliases


def parse_net(expression, statement):
    expression = expression.strip()
    found = re.fullmatch(r"(" + IDENT + r")(?:\s*\[\s*(\d+)\s*\])?", expression)
    if not found:
        raise NetlistError(f"unsupported net expression {expression!r} in {statement[:60]!r}")
    return (found.group(1), None if found.group(2) is None else int(found.group(2)))


def parse_connections(text, statement):
    connections = {}
    text = text.strip()
    if not text:
        return connections
    for item in (part.strip() for part in text.split(",")):
        found = re.fullmatch(r"\.(" + IDENT + r")\s*\((.*)\)", item)
        if not found:
            raise NetlistError(f"unsupported connection {item!r} in {statement[:60]!r}")
        pin, expression = found.group(1), found.group(2).strip()
        if pin in connections:
            raise NetlistError(f"pin {pin} connected twice in {statement[:60]!r}")
        connections[pin] = parse_net(expression, statement) if expression else None
    return connections


# Net naming

def bit_names(net, widths):
    bits = widths.get(net)
    if bits is None:
        return [(net, None)]
    msb, lsb = bits
    return [(net, index) for index in range(lsb, msb + 1)]


def check_reference(reference, widths, statement):
    net, index = reference
    if net not in widths:
        raise NetlistError(f"undeclared net {net} in {statement}")
    bits = widths[net]
    if bits is None and index is not None:
        raise NetlistError(f"bit select of scalar {net} in {statement}")
    if bits is not None:
        if index is None:
            raise NetlistError(f"whole bus {net} used in {statement}")
        if not bits[1] <= index <= bits[0]:
            raise NetlistError(f"index {index} out of range for {net} in {statement}")


def spice_name(reference, ports):
    net, index = reference
    if net in ports:
        base = net.upper()
    else:
        base = "n" + net if net.startswith("_") else net
    return base if index is None else f"{base}{'' if net in ports else '_'}{index}"


def spice_instance(label):
    return "X" + label.strip("_") if label.startswith("_") else "X" + label


class Aliases:
    """Union of nets joined by plain assigns."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second, keep):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in keep and second in keep:
            raise NetlistError(f"assign shorts ports {first} and {second}")
        if first in keep:
            self.parent[second] = first
        else:
            self.parent[first] = second


# Cell library

def read_cells(folder):
    """Map cell name to (pins, text) from the CELL.spice files that signoff extract wrote."""
    cells = {}
    for path in sorted(Path(folder).glob(f"{CELL_PREFIX}*.spice")):
        found = read_cell_file(path)
        if path.stem not in found:
            raise NetlistError(f"{path} does not define {path.stem}")
        cells[path.stem] = found[path.stem]
    if not cells:
        raise NetlistError(f"no extracted kit cells in {folder}")
    return cells


def read_cell_file(path):
    cells = {}
    current = None
    lines = []
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            stripped = line.strip()
            lower = stripped.lower()
            if lower.startswith(".subckt"):
                current = []
                lines = [line.rstrip("\n")]
                current.append(stripped)
                continue
            if current is None:
                continue
            lines.append(line.rstrip("\n"))
            if stripped.startswith("+") and len(lines) == len(current) + 1:
                current.append(stripped[1:].strip())
            if lower.startswith(".ends"):
                fields = " ".join(current).split()
                cells[fields[1]] = (fields[2:], "\n".join(lines))
                current = None
    return cells


def joined_lines(text):
    """The lines of a SPICE netlist, each '+' continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def is_device(line):
    fields = line.split()
    return bool(fields) and fields[0][0] in "Xx" and any(
        re.fullmatch(r"sky130_fd_pr__(special_)?[np]fet_\w+", field) for field in fields)


# Translation

def subckt_ports(port_nodes, order):
    """Subcircuit pins: the supplies and then the module's ports, or exactly the pins in order."""
    if order is None:
        return ["VCCD", "VSS", *port_nodes]
    wanted = set(order) - {"VCCD", "VSS"}
    if len(set(order)) != len(order) or "VCCD" not in order or "VSS" not in order:
        raise NetlistError(f"pin order {' '.join(order)} must name VCCD, VSS and each port once")
    if wanted != set(port_nodes):
        missing = sorted(set(port_nodes) - wanted)
        extra = sorted(wanted - set(port_nodes))
        raise NetlistError(f"ports differ from the pin order: missing {' '.join(missing) or 'none'}, "
                           f"unknown {' '.join(extra) or 'none'}")
    return list(order)


def translate(verilog_text, cells, source, order=None):
    name, ports, widths, directions, instances, aliases = parse_verilog(verilog_text)

    port_bits = []
    for port in ports:
        port_bits.extend(bit_names(port, widths))
    port_nodes = [spice_name(bit, ports) for bit in port_bits]
    header = subckt_ports(port_nodes, order)

    union = Aliases()
    for left, right in aliases:
        check_reference(left, widths, "assign")
        check_reference(right, widths, "assign")
        union.join(spice_name(left, ports), spice_name(right, ports), set(port_nodes))

    lines = []
    used = {}
    devices = 0
    drivers = {}
    loads = {}
    instance_names = set()
    for cell, label, connections in instances:
        if not cell.startswith(CELL_PREFIX):
            raise NetlistError(f"instance {label} of {cell} is not a kit cell")
        if cell not in cells:
            raise NetlistError(f"cell {cell} has not been extracted")
        pins, text = cells[cell]
        for row in text.splitlines()[1:]:
            if row[:1] in "Xx" and row.split()[-1] in cells:
                raise NetlistError(f"cell {cell} is hierarchical, which is not supported")
        if "VPWR" not in pins:
            raise NetlistError(f"cell {cell} has no VPWR pin")
        outputs = pins[pins.index("VPWR") + 1:]
        for pin in connections:
            if pin not in pins or pin in SUPPLY_PINS:
                raise NetlistError(f"instance {label} connects unknown pin {cell}.{pin}")

        # Pins after VPWR are the cell's outputs and may be left open.
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            reference = connections.get(pin)
            if reference is None:
                if pin not in outputs:
                    raise NetlistError(f"input {cell}.{pin} of {label} is not connected")
                nodes.append(f"open_{label.strip('_')}_{pin}")
                continue
            check_reference(reference, widths, label)
            node = union.find(spice_name(reference, ports))
            nodes.append(node)
            if pin not in outputs:
                loads.setdefault(node, label)
            if pin in outputs:
                if node in drivers:
                    raise NetlistError(f"net {node} driven by {drivers[node]} and {label}")
                drivers[node] = label
        instance_name = spice_instance(label)
        if instance_name.lower() in instance_names:
            raise NetlistError(f"instance name {instance_name} is used twice")
        instance_names.add(instance_name.lower())
        lines.append(f"{instance_name} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1
        devices += sum(1 for row in text.splitlines() if is_device(row))

    inputs = set()
    for bit, node in zip(port_bits, port_nodes):
        root = union.find(node)
        if directions[bit[0]] == "input":
            if root in drivers:
                raise NetlistError(f"input {node} is also driven by {drivers[root]}")
            inputs.add(root)
        elif root not in drivers:
            raise NetlistError(f"output {node} has no driver")
    for node, label in loads.items():
        if node not in drivers and node not in inputs:
            raise NetlistError(f"net {node} read by {label} has no driver")

    # Output ports joined by assign to another net take their name from the port.
    renames = {}
    for node in port_nodes:
        root = union.find(node)
        if root != node:
            renames[root] = node
    if renames:
        lines = [" ".join(renames.get(field, field) for field in line.split()) for line in lines]

    folded = {}
    for line in lines:
        for field in line.split()[1:-1]:
            key = field.lower()
            if folded.setdefault(key, field) != field:
                raise NetlistError(f"nets {folded[key]} and {field} differ only in case")

    cell_count = sum(used.values())
    output = [
        f"* Generated by baulo/seqspice.py from {source}, do not edit",
        "* Kit cells as extracted by signoff extract, with junction areas and wire capacitance",
        f"* {cell_count} cells, {devices} transistors",
        "",
        f".subckt {name} {' '.join(header)}",
        *lines,
        ".ends",
        "",
    ]
    for cell in sorted(used):
        output.append(cells[cell][1])
        output.append("")
    return "\n".join(output), cell_count, devices, used


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist of baulo_seq")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", required=True, help="folder of extracted kit cells (CELL.spice)")
    parser.add_argument("--ports", help="subcircuit pins in order, space separated: VCCD, VSS and every port")
    args = parser.parse_args(argv)

    try:
        cells_path = args.cells
        if not os.path.isdir(cells_path):
            raise NetlistError(f"cell folder {cells_path} not found")
        if not os.path.isfile(args.verilog):
            raise NetlistError(f"netlist {args.verilog} not found")

        cells = read_cells(cells_path)
        text = Path(args.verilog).read_text(encoding="utf-8")
        order = None if args.ports is None else args.ports.split()
        spice, cell_count, devices, used = translate(text, cells, args.verilog, order)

        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(spice, encoding="utf-8")
    except (NetlistError, OSError) as error:
        print(f"seqspice: {error}", file=sys.stderr)
        return 1

    print(f"{args.output}: {cell_count} cells of {len(used)} types, {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
