# SKY130 rows for the drawn blocks

import math
import re

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
PIN = {"met1": 68, "met2": 69, "met3": 70, "met4": 71}

# pitches of the wiring, in um
GATE_SPACE = 0.55        # gate to gate, a contact column with stubs clear of the gate pads
TRACK_PITCH = 0.47       # met2 tracks, via1 pads on neighbouring lines
RISER_PITCH = 0.66       # met3 risers
END_GAP = 0.70           # least gap between two tracks on one line
END = 0.42               # diffusion beyond the outer gates, a contact column at the same distance


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cut(cell, layer, xc, yc, size):
    box(cell, layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def label(cell, layer, text, x, y, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=PIN[layer], datatype=16))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN[layer], texttype=5))


# schematic devices, subcircuits flattened
def read_devices(path, top):
    subckts, body, name = {}, [], None
    lines = []
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name, body = words[1], []
            subckts[name] = (words[2:], body)
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            body.append(words)
    if top not in subckts:
        raise SystemExit(f"error: no subcircuit {top} in {path}")

    devices = []

    def expand(cellname, nets, prefix):
        ports, lines_of = subckts[cellname]
        local = dict(zip(ports, nets))

        def net(n):
            return local.get(n, prefix + n)
        for words in lines_of:
            params = {k: v for k, v in (w.split("=") for w in words if "=" in w)}
            pins = [w for w in words[1:] if "=" not in w]
            model = pins.pop()
            if model in subckts:
                expand(model, [net(p) for p in pins], prefix + words[0] + "_")
                continue
            if not re.match(r"sky130_fd_pr__[np]fet_01v8", model):
                raise SystemExit(f"error: {words[0]} in {cellname} is {model}, which no row draws")
            drain, gate, source, bulk = (net(p) for p in pins)
            devices.append({
                "name": prefix + words[0], "model": model, "d": drain, "g": gate, "s": source, "b": bulk,
                "w": float(params["w"]), "l": float(params["l"]), "nf": int(params.get("nf", 1)),
            })
    expand(top, subckts[top][0], "")
    return {device["name"]: device for device in devices}, subckts[top][0]


class Block:
    """Rows of devices, each a vssd rail, NMOS, a channel of tracks, PMOS and a vddd rail."""

    def __init__(self, name, schematic, top):
        self.name = name
        self.devices, self.ports = read_devices(schematic, top)
        self.cell = gdstk.Cell(name)
        self.rows = []
        self.used = set()
        self.shapes = {}

    def row(self, nmos, pmos, gap=0.6):
        """nmos and pmos are lists of chains, each a list of device names or (name, fingers).

        A number in place of a chain moves the next chain to at least that x, to line up rows."""
        def chains(entries):
            return [entry if isinstance(entry, (int, float)) else self._chain(entry) for entry in entries]
        self.rows.append({"n": chains(nmos), "p": chains(pmos), "gap": gap})

    def _chain(self, names):
        items = []
        for entry in names:
            name, fingers = entry if isinstance(entry, tuple) else (entry, None)
            device = self.devices[name]
            if name in self.used:
                raise SystemExit(f"error: {name} placed twice")
            self.used.add(name)
            items.append((device, fingers or device["nf"]))
        return items

    # chain terminals: diffusion nets and gate nets, alternating
    def _pattern(self, chain):
        pattern, widths, models, owners = [], [], set(), []
        previous = None
        groups = list(chain)
        for index, item in enumerate(groups):
            device, fingers = item
            models.add(device["model"])
            widths.append(device["w"] / fingers)
            ends = [device["s"], device["d"]]
            following = groups[index + 1] if index + 1 < len(groups) else None
            if previous is not None:
                if previous not in ends:
                    raise SystemExit(f"error: {device['name']} shares no diffusion with the device before it")
                left = previous
            elif following is not None:
                shared = [n for n in ends if n in (following[0]["s"], following[0]["d"])]
                left = [n for n in ends if n not in shared[:1]][0] if shared else ends[0]
            else:
                left = device["s"]
            right = ends[1] if left == ends[0] else ends[0]
            terms = []
            owners += [device["name"]] * fingers
            for finger in range(fingers):
                a, b = (left, right) if finger % 2 == 0 else (right, left)
                if not terms:
                    terms.append(a)
                terms += [device["g"], b]
            if pattern:
                if pattern[-1] != terms[0]:
                    raise SystemExit(f"error: chain breaks at {device['name']}")
                pattern += terms[1:]
            else:
                pattern = terms
            previous = terms[-1]
        if len(set(round(w, 3) for w in widths)) != 1 or len(models) != 1:
            raise SystemExit(f"error: a chain mixes widths or models: {[item[0]['name'] for item in groups]}")
        return pattern, owners, widths[0], models.pop(), groups[0][0]["l"]

    def build(self, port_sides, port_rows=None):
        """port_sides maps each signal port to 'left', 'right', 'top' or 'bottom'.

        port_rows may map a left or right port to the row whose track reaches the edge
        (by default its lowest row).
        """
        missing = set(self.devices) - self.used
        if missing:
            raise SystemExit(f"error: devices not placed: {sorted(missing)}")
        diffusion, gates = {}, {}
        for device in self.devices.values():
            bulk = "vssd" if device["model"].startswith("sky130_fd_pr__nfet") else "vddd"
            if device["b"] != bulk:
                raise SystemExit(f"error: {device['name']} has its body on {device['b']}, not {bulk}")
            for key in "ds":
                diffusion[device[key]] = diffusion.get(device[key], 0) + 1
            gates[device["g"]] = gates.get(device["g"], 0) + 1

        # place the chains along x and collect their pins
        placed = []
        for row_index, row in enumerate(self.rows):
            for side in "np":
                x = 0.0
                for chain in row[side]:
                    if isinstance(chain, (int, float)):
                        x = max(x, chain)
                        continue
                    pattern, owners, width, model, length = self._pattern(chain)

                    # leave a node between two series devices uncontacted when nothing else uses it
                    for position in range(2, len(pattern) - 1, 2):
                        net = pattern[position]
                        left, right = owners[position // 2 - 1], owners[position // 2]
                        if (left != right and diffusion.get(net) == 2 and net not in gates
                                and net not in self.ports):
                            pattern[position] = None
                    placed.append({"row": row_index, "side": side, "x": x, "pattern": pattern,
                                   "w": width, "model": model, "l": length})
                    x += self._chain_length(pattern, length) + row["gap"]
        self.placed = placed

        # pins: (row, channel, x, net); channel 0 takes the NMOS pins, channel 1 the PMOS pins
        pins = []
        for chain in placed:
            for kind, x, net, level in self._terminals(chain):
                if net is None or (kind == "gate" and level is None):
                    continue
                rail = "vssd" if chain["side"] == "n" else "vddd"
                if kind == "diff" and net == rail:
                    continue
                channel = 0 if chain["side"] == "n" else 1
                pins.append((chain["row"], channel, x, net, chain))
        self.pins = pins

        # risers for nets in more than one channel
        channels_of = {}
        for row, channel, x, net, _ in pins:
            channels_of.setdefault(net, set()).add((row, channel))
        self.port_sides = port_sides
        self.port_rows = port_rows or {}
        for port, row in self.port_rows.items():
            if not any(c[0] == row for c in channels_of.get(port, ())):
                raise SystemExit(f"error: port {port} has no pin in row {row}")
        for port in port_sides:
            if port not in channels_of:
                raise SystemExit(f"error: port {port} reaches no pin")
        risers = {}
        taken = []
        for net in sorted(channels_of, key=lambda n: min(p[2] for p in pins if p[3] == n)):
            if len(channels_of[net]) < 2 and port_sides.get(net) not in ("top", "bottom"):
                continue
            xs = [p[2] for p in pins if p[3] == net]
            rows = [c[0] * 2 + c[1] for c in channels_of[net]]
            span = (min(rows), max(rows))
            if port_sides.get(net) == "top":
                span = (span[0], 10 ** 6)
            if port_sides.get(net) == "bottom":
                span = (-1, span[1])
            centre = sum(xs) / len(xs)
            for step in range(400):
                candidate = round(centre / RISER_PITCH + (step + 1) // 2 * (1 if step % 2 else -1)) * RISER_PITCH
                if all(abs(candidate - x) >= RISER_PITCH - 1e-6 or s[1] < span[0] or s[0] > span[1]
                       for x, s in taken):
                    break
            else:
                raise SystemExit(f"error: no riser place for {net}")
            taken.append((candidate, span))
            risers[net] = candidate
        self.risers = risers

        # tracks: one line per net and channel, packed from the left
        tracks = {}
        for key in sorted(set((p[0], p[1], p[3]) for p in pins)):
            row, channel, net = key
            xs = [p[2] for p in pins if p[0] == row and p[1] == channel and p[3] == net]
            if net in risers:
                xs.append(risers[net])
            tracks[key] = [min(xs), max(xs)]
        for (row, channel, net), span in tracks.items():
            side = port_sides.get(net) or ("left" if net in ("vddd", "vssd") else None)
            if side in ("left", "right") and self._edge_track(row, channel, net):
                span[0 if side == "left" else 1] = None
        self.tracks = tracks
        lines = {}
        for key in sorted(tracks, key=lambda k: (tracks[k][0] is not None, tracks[k][0] or 0)):
            row, channel, net = key
            x0, x1 = tracks[key]
            used = lines.setdefault((row, channel), [])
            for index, occupied in enumerate(used):
                if all(self._apart((x0, x1), other) for other in occupied):
                    occupied.append((x0, x1))
                    tracks[key].append(index)
                    break
            else:
                used.append([(x0, x1)])
                tracks[key].append(len(used) - 1)
        self.lines = lines
        self._draw()

    def _edge_track(self, row, channel, net):
        keys = sorted(k for k in set((p[0], p[1], p[3]) for p in self.pins) if k[2] == net)
        if net in self.port_rows:
            keys = [k for k in keys if k[0] == self.port_rows[net]]
        return keys[0] == (row, channel, net)

    @staticmethod
    def _apart(a, b):
        lo_a = -1e9 if a[0] is None else a[0]
        hi_a = 1e9 if a[1] is None else a[1]
        lo_b = -1e9 if b[0] is None else b[0]
        hi_b = 1e9 if b[1] is None else b[1]
        return lo_a > hi_b + END_GAP or lo_b > hi_a + END_GAP

    @staticmethod
    def _chain_length(pattern, length):
        gates = (len(pattern) - 1) // 2
        return 2 * END + gates * length + (gates - 1) * GATE_SPACE

    @staticmethod
    def _terminals(chain):
        """Diffusion columns and gates along the chain, each gate with its pad level or None."""
        pattern = chain["pattern"]
        gate_nets = pattern[1::2]
        barred = len(gate_nets) > 2 and len(set(gate_nets)) == 1
        x = chain["x"] + END
        out = [("diff", chain["x"] + 0.145, pattern[0], None)]
        for index in range(1, len(pattern), 2):
            gate = index // 2
            level = None if barred and gate % 2 else 0
            out.append(("gate", x + chain["l"] / 2, pattern[index], level))
            x += chain["l"]
            out.append(("diff", x + GATE_SPACE / 2, pattern[index + 1], None))
            x += GATE_SPACE
        return out

    # heights: the tallest chain, its gate pads and the tracks of each channel
    def _draw(self):
        tallest = {}
        for chain in self.placed:
            key = (chain["row"], chain["side"])
            tallest[key] = max(tallest.get(key, 0), chain["w"])
        self.width = max(chain["x"] + self._chain_length(chain["pattern"], chain["l"]) for chain in self.placed)
        left_edge, right_edge = -2.6, self.width + 1.0
        y = 0.0
        self.row_y = []
        channel_y = {}
        for row_index in range(len(self.rows)):
            lines = {c: len(self.lines.get((row_index, c), [])) for c in range(2)}
            rail_bottom = y
            y += 0.48 + 0.3
            y += tallest.get((row_index, "n"), 0.42)
            n_top = y
            y += 0.57 + 0.25
            channel_y[(row_index, 0)] = y
            y += lines[0] * TRACK_PITCH
            channel_y[(row_index, 1)] = y
            y += lines[1] * TRACK_PITCH + 0.25 + 0.57
            p_bottom = y
            y += tallest.get((row_index, "p"), 0.42) + 0.3
            rail_top = y
            y += 0.48
            self.row_y.append((rail_bottom, n_top, p_bottom, rail_top))
            y += 0.6
        self.height = y - 0.6
        self.channel_y = channel_y
        for row_index in range(len(self.rows)):
            self._rails(row_index, left_edge, right_edge)
            self._implants(row_index)
        for chain in self.placed:
            self._draw_chain(chain)
        self._draw_tracks(left_edge, right_edge)
        self._draw_straps()
        self._check()

    def _track_y(self, row, channel, index):
        return self.channel_y[(row, channel)] + TRACK_PITCH / 2 + index * TRACK_PITCH

    def _rails(self, row, x0, x1):
        cell = self.cell
        rail_bottom, n_top, p_bottom, rail_top = self.row_y[row]
        for y0, tap_implant in ((rail_bottom, "psdm"), (rail_top, "nsdm")):
            box(cell, "met1", x0, y0, x1, y0 + 0.48)
            box(cell, "li", x0 + 0.8, y0 + 0.07, x1 - 0.2, y0 + 0.41)
            box(cell, "tap", x0 + 0.8, y0 + 0.07, x1 - 0.2, y0 + 0.41)
            box(cell, tap_implant, x0 + 0.675, y0 - 0.055, x1 - 0.075, y0 + 0.535)
            for index in range(int((x1 - x0 - 1.3) / 0.34)):
                cut(cell, "licon", x0 + 1.05 + index * 0.34, y0 + 0.24, 0.17)
            for index in range(int((x1 - x0 - 1.3) / 0.38)):
                cut(cell, "mcon", x0 + 1.05 + index * 0.38, y0 + 0.24, 0.17)
        box(cell, "nwell", x0 + 0.5, p_bottom - 0.75, x1 + 0.1, rail_top + 0.74)

    # one implant and one low-Vt mark over neighbouring chains, to keep their spacing
    def _implants(self, row):
        for side in "np":
            chains = [c for c in self.placed if c["row"] == row and c["side"] == side]
            if not chains:
                continue
            boxes = [self._diff_box(c) for c in chains]
            box(self.cell, "nsdm" if side == "n" else "psdm", min(b[0] for b in boxes) - 0.125,
                min(b[1] for b in boxes) - 0.125, max(b[2] for b in boxes) + 0.125, max(b[3] for b in boxes) + 0.125)
            group = []
            for chain, diff in zip(chains + [None], boxes + [None]):
                if chain is not None and "lvt" in chain["model"] and (not group or diff[0] - group[-1][2] < 1.2):
                    group.append(diff)
                    continue
                if group:
                    box(self.cell, "lvtn", group[0][0] - 0.18, min(b[1] for b in group) - 0.18,
                        group[-1][2] + 0.18, max(b[3] for b in group) + 0.18)
                group = [diff] if chain is not None and "lvt" in chain["model"] else []

    def _diff_box(self, chain):
        rail_bottom, n_top, p_bottom, rail_top = self.row_y[chain["row"]]
        y0 = n_top - chain["w"] if chain["side"] == "n" else p_bottom
        return (chain["x"], y0, chain["x"] + self._chain_length(chain["pattern"], chain["l"]), y0 + chain["w"])

    def _draw_chain(self, chain):
        cell = self.cell
        row = chain["row"]
        rail_bottom, n_top, p_bottom, rail_top = self.row_y[row]
        length = chain["l"]
        nmos = chain["side"] == "n"
        x0, y0, x1, y1 = self._diff_box(chain)
        box(cell, "diff", x0, y0, x1, y1)

        # gate fingers and their pads, on two levels so that the poly pads clear
        pad_edge = y1 if nmos else y0
        direction = 1 if nmos else -1
        npc_box = [1e9, 1e9, -1e9, -1e9]
        terminals = self._terminals(chain)
        gates = [t for t in terminals if t[0] == "gate"]
        barred = gates[0][3] is not None and all(t[3] in (0, None) for t in gates) and any(t[3] is None for t in gates)
        for kind, x, net, level in terminals:
            if kind != "gate":
                if net is not None:
                    self._column(chain, x, y0, y1, net, nmos, rail_bottom, rail_top)
                continue
            centre = pad_edge + direction * 0.405
            far = centre + direction * 0.165
            box(cell, "poly", x - length / 2, min(y0 - 0.13, far), x + length / 2, max(y1 + 0.13, far))
            if level is None:
                continue
            box(cell, "poly", x - 0.135, centre - 0.165, x + 0.135, centre + 0.165)
            cut(cell, "licon", x, centre, 0.17)
            box(cell, "li", x - 0.165, centre - 0.085, x + 0.165, centre + 0.085)
            cut(cell, "mcon", x, centre, 0.17)
            self._wire("met1", x - 0.13, centre - 0.165, x + 0.13, centre + 0.165, net)
            npc_box = [min(npc_box[0], x - 0.185), min(npc_box[1], centre - 0.185),
                       max(npc_box[2], x + 0.185), max(npc_box[3], centre + 0.185)]
            self._stub(row, 0 if nmos else 1, x, centre, net)

        # join the fingers of one gate by a poly bar at the pad level
        if barred:
            centre = pad_edge + direction * 0.405
            box(cell, "poly", gates[0][1] - length / 2, centre - 0.165, gates[-1][1] + length / 2, centre + 0.165)
        box(cell, "npc", *npc_box)

    def _column(self, chain, x, y0, y1, net, nmos, rail_bottom, rail_top):
        cell = self.cell
        count = int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        span = (count - 1) * 0.34
        middle = (y0 + y1) / 2
        for index in range(count):
            cut(cell, "licon", x, middle - span / 2 + index * 0.34, 0.17)
        li0, li1 = middle - span / 2 - 0.165, middle + span / 2 + 0.165
        box(cell, "li", x - 0.085, li0, x + 0.085, li1)
        mcons = int((li1 - li0 - 0.17) / 0.36 + 1e-6) + 1
        mspan = (mcons - 1) * 0.36
        for index in range(mcons):
            cut(cell, "mcon", x, middle - mspan / 2 + index * 0.36, 0.17)
        m0, m1 = middle - mspan / 2 - 0.145, middle + mspan / 2 + 0.145
        rail = "vssd" if nmos else "vddd"
        if net == rail:
            if nmos:
                self._wire("met1", x - 0.13, rail_bottom + 0.2, x + 0.13, m1, net)
            else:
                self._wire("met1", x - 0.13, m0, x + 0.13, rail_top + 0.2, net)
            return
        self._wire("met1", x - 0.13, m0, x + 0.13, m1, net)
        self._stub(chain["row"], 0 if nmos else 1, x, m1 if nmos else m0, net)

    # met1 stub from a pin to its met2 track
    def _stub(self, row, channel, x, y, net):
        index = self.tracks[(row, channel, net)][2]
        ty = self._track_y(row, channel, index)
        self._wire("met1", x - 0.07, min(y, ty), x + 0.07, max(y, ty), net)
        cut(self.cell, "via", x, ty, 0.15)
        self._wire("met1", x - 0.13, ty - 0.16, x + 0.13, ty + 0.16, net)
        self._wire("met2", x - 0.13, ty - 0.16, x + 0.13, ty + 0.16, net)

    # wires with their nets, for the short check before the GDS is written
    def _wire(self, layer, x0, y0, x1, y1, net):
        box(self.cell, layer, x0, y0, x1, y1)
        self.shapes.setdefault(layer, []).append((snap(x0), snap(y0), snap(x1), snap(y1), net))

    def _check(self):
        space = {"met1": 0.14, "met2": 0.14, "met3": 0.3}
        faults = []
        for layer, shapes in self.shapes.items():
            shapes = sorted(shapes)
            for index, a in enumerate(shapes):
                for b in shapes[index + 1:]:
                    if b[0] > a[2] + space[layer]:
                        break
                    if a[4] == b[4]:
                        continue
                    dx = max(b[0] - a[2], a[0] - b[2], 0)
                    dy = max(b[1] - a[3], a[1] - b[3], 0)
                    if math.hypot(dx, dy) < space[layer] - 1e-6:
                        faults.append(f"{layer} {a[4]} and {b[4]} near ({a[0]:.2f}, {a[1]:.2f})")
        if faults:
            raise SystemExit("error: wires too close:\n  " + "\n  ".join(faults[:20]))

    def _draw_tracks(self, left_edge, right_edge):
        cell = self.cell
        riser_ends = {}
        for (row, channel, net), (x0, x1, index) in self.tracks.items():
            ty = self._track_y(row, channel, index)
            lo = left_edge if x0 is None else x0 - 0.13
            hi = right_edge if x1 is None else x1 + 0.13
            if net in ("vddd", "vssd") and x0 is None:
                lo = self._strap_x(net) - 0.185
            if hi - lo < 0.5:
                lo, hi = (lo + hi) / 2 - 0.25, (lo + hi) / 2 + 0.25
            self._wire("met2", lo, ty - 0.07, hi, ty + 0.07, net)
            if net in ("vddd", "vssd") and x0 is None:
                self._via2(self._strap_x(net), ty, net)
            elif x0 is None or x1 is None:
                edge = lo if x0 is None else hi
                x_pin0, x_pin1 = (edge, edge + 0.5) if x0 is None else (edge - 0.5, edge)
                label(cell, "met2", net, (x_pin0 + x_pin1) / 2, ty, x_pin0, ty - 0.07, x_pin1, ty + 0.07)
            if net in self.risers:
                self._via2(self.risers[net], ty, net)
                ends = riser_ends.setdefault(net, [ty, ty])
                ends[0], ends[1] = min(ends[0], ty), max(ends[1], ty)
            self._fill_notches(row, channel, net, ty)
        for net, (lo, hi) in riser_ends.items():
            rx = self.risers[net]
            side = self.port_sides.get(net)
            if side == "top":
                hi = self.height + 0.3
            if side == "bottom":
                lo = -0.3
            self._wire("met3", rx - 0.165, lo - 0.165, rx + 0.165, hi + 0.165, net)
            if side in ("top", "bottom"):
                edge = hi + 0.165 if side == "top" else lo - 0.165
                y0, y1 = (edge - 0.6, edge) if side == "top" else (edge, edge + 0.6)
                label(cell, "met3", net, rx, (y0 + y1) / 2, rx - 0.165, y0, rx + 0.165, y1)

    # fill the gap between via pads too close on one track, which would leave a notch
    def _fill_notches(self, row, channel, net, ty):
        pads = [(p[2] - 0.13, p[2] + 0.13, 0.16) for p in self.pins if p[:2] == (row, channel) and p[3] == net]
        if net in self.risers:
            pads.append((self.risers[net] - 0.185, self.risers[net] + 0.185, 0.14))
        pads.sort()
        for a, b in zip(pads, pads[1:]):
            if 0 < b[0] - a[1] < 0.14:
                half = min(a[2], b[2])
                self._wire("met2", a[1] - 0.01, ty - half, b[0] + 0.01, ty + half, net)

    def _via2(self, x, y, net):
        cut(self.cell, "via2", x, y, 0.2)
        self._wire("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14, net)
        self._wire("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165, net)

    @staticmethod
    def _strap_x(net):
        return -2.1 if net == "vddd" else -1.4

    def _draw_straps(self):
        for net in ("vddd", "vssd"):
            x = self._strap_x(net)
            self._wire("met3", x - 0.2, 0, x + 0.2, self.height, net)
            for rail_bottom, _, _, rail_top in self.row_y:
                y = (rail_top if net == "vddd" else rail_bottom) + 0.24
                cut(self.cell, "via", x, y, 0.15)
                self._via2(x, y, net)
            label(self.cell, "met3", net, x, self.height - 0.3, x - 0.2, self.height - 0.6, x + 0.2, self.height)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(self.cell)
        library.write_gds(str(path))
        width = self.width + 3.6
        print(f"{self.name}: {len(self.devices)} devices in {len(self.rows)} rows, "
              f"{width:.1f} x {self.height:.1f} um, {width * self.height:.0f} um2, wrote {path}")
