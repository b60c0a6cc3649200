"""Reading the flattened netlist that signoff writes: subcircuits and their kit MOSFETs"""

import re

from fujclk.bench import BenchError


def subcircuits(text):
    """Map each subcircuit name to its ports and element lines as word lists."""
    found = {}
    current = None
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise BenchError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            found[current] = (ports, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def mosfets(cells, top):
    """Flatten instances down to kit MOSFETs: (name, d, g, s, b) as ngspice node names."""
    result = []

    def walk(path, words, mapping):
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise BenchError(f"instance {words[0]} has no nodes")
        model = nodes[-1].lower()
        nodes = [mapping(node) for node in nodes[:-1]]
        name = f"{path}.{words[0]}" if path else words[0]
        if re.match(r"sky130_fd_pr__[np]fet_", model):
            if len(nodes) != 4:
                raise BenchError(f"{name} has {len(nodes)} terminals, not 4")
            result.append((name, *nodes))
        elif model in cells:
            ports, body = cells[model]
            if len(ports) != len(nodes):
                raise BenchError(f"{name} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
            table = dict(zip((port.lower() for port in ports), nodes))

            def inner(node, table=table, name=name):
                node = node.lower()
                return "0" if node == "0" else table.get(node, f"{name}.{node}")
            for element in body:
                if element[0].lower().startswith("x"):
                    walk(name, element, inner)

    for words in top:
        walk("", words, str.lower)
    return result


def instances(text, cells):
    """Top-level instances of known subcircuits in a netlist, as word lists."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in cells:
            found.append(words)
    return found


def driven_nodes(text):
    """Nodes tied to a voltage source in a netlist, with ground."""
    nodes = {"0"}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("v") and len(words) > 2:
            nodes |= {words[1].lower(), words[2].lower()}
    return nodes


def wire_capacitance(text, cell, nets):
    """Sum of the capacitors on each named net of one subcircuit, in farads."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    totals = {net: 0.0 for net in nets}
    found = set()
    for words in cells[cell.lower()][1]:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise BenchError(f"capacitor {words[0]} has no value")
        try:
            value = float(words[3])
        except ValueError:
            raise BenchError(f"capacitor {words[0]} has the value {words[3]}, not a number in farads") from None
        for net in words[1:3]:
            if net in totals:
                totals[net] += value
                found.add(net)
    missing = [net for net in nets if net not in found]
    if missing:
        raise BenchError(f"no capacitor on {', '.join(missing)} in {cell}")
    return totals
