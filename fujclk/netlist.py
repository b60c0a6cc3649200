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


PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2, "k": 0,
                   "m": 4}


def elements(cells, top):
    """Flatten instances down to leaf elements: (name, kind, nodes, noisy) with ngspice node names.

    kind is mosfet, resistor, capacitor, inductor, source or other. A kit resistor's third
    terminal is its body and is left out of its nodes.
    """
    result = []

    def walk(path, words, mapping):
        name = f"{path}.{words[0]}" if path else words[0]
        letter = words[0][0].lower()
        if letter != "x":
            count = PRIMITIVE_NODES.get(letter)
            if count is None:
                raise BenchError(f"{name}: element of unknown kind")
            nodes = [mapping(node) for node in words[1:1 + count]]
            if len(nodes) != count:
                raise BenchError(f"{name} has {len(nodes)} nodes, not {count}")
            kind = {"r": "resistor", "c": "capacitor", "l": "inductor", "m": "mosfet", "v": "source",
                    "i": "source"}.get(letter, "other")
            quiet = any(word.lower().replace(" ", "") == "noisy=0" for word in words)
            result.append((name, kind, nodes, kind in ("resistor", "mosfet") and not quiet))
            return
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise BenchError(f"instance {words[0]} has no nodes")
        model = nodes[-1].lower()
        nodes = [mapping(node) for node in nodes[:-1]]
        if re.match(r"sky130_fd_pr__[np]fet_", model):
            if len(nodes) != 4:
                raise BenchError(f"{name} has {len(nodes)} terminals, not 4")
            result.append((name, "mosfet", nodes, True))
        elif model.startswith("sky130_fd_pr__res_"):
            result.append((name, "resistor", nodes[:2], True))
        elif model.startswith("sky130_fd_pr__cap_"):
            result.append((name, "capacitor", nodes[:2], False))
        elif model in cells:
            ports, body = cells[model]
            if len(ports) != len(nodes):
                raise BenchError(f"{name} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
            table = dict(zip((port.lower() for port in ports), nodes))

            def inner(node, table=table, name=name):
                node = node.lower()
                return "0" if node == "0" else table.get(node, f"{name}.{node}")
            for element in body:
                if not element[0].startswith("."):
                    walk(name, element, inner)
        else:
            raise BenchError(f"{name}: unknown subcircuit {model}")

    for words in top:
        walk("", words, str.lower)
    return result


def uncounted(found, tank, sensed, fixed, rails=(), scope=("",)):
    """Noisy elements in scope that neither the tank nor a sensed bias node counts.

    The tank counts every element on the nodes that its capacitors, inductors and MOSFETs reach,
    which is where its swing and its noise at the carrier go. A sensed node counts every
    element on the network that its resistors, inductors and MOSFET channels reach, and the gates
    that drive those channels; a MOS capacitor (drain tied to source) drives nothing. The reach stops at the
    tank, at fixed nodes and at the supply rails, whose pushing is measured on its own.
    """
    tank, fixed = set(tank), set(fixed)
    stops = tank | set(rails)

    # the tank's side spreads through capacitors, inductors and MOSFETs but not resistors
    side, grown = set(tank), True
    while grown:
        grown = False
        for _, kind, nodes, _ in found:
            if kind in ("capacitor", "inductor", "mosfet") and ((side - stops) | tank) & set(nodes):
                new = set(nodes) - fixed - side
                if new:
                    side |= new
                    grown = True

    # conducting elements join their nodes, and a channel reaches back to the gate that drives it
    links = {}
    for _, kind, nodes, _ in found:
        if kind in ("resistor", "inductor"):
            joined = nodes
        elif kind == "mosfet":
            drain, gate, source, body = nodes
            joined = [drain, source, body]
            if drain != source:
                for node in (drain, source):
                    links.setdefault(node, set()).add(gate)
        else:
            continue
        for node in joined:
            links.setdefault(node, set()).update(joined)
    reached = set()
    stack = [node for node in sensed if node not in fixed]
    while stack:
        node = stack.pop()
        if node in reached:
            continue
        reached.add(node)
        if node not in stops:
            stack.extend(links.get(node, set()) - reached - fixed)
    reached -= tank
    return [name for name, _, nodes, noisy in found
            if noisy and name.startswith(tuple(scope)) and not set(nodes) & (side | reached)]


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
