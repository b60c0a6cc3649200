#!/usr/bin/env python3
"""I/Q mismatch budget by device group"""

import argparse
import contextlib
import importlib.util
import io
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fujclk import measure  # noqa: E402
from fujclk.bench import BenchError  # noqa: E402
from fujclk.netlist import subcircuits  # noqa: E402

DECK = ROOT / "benches" / "iq_budget.sp"
BLOCKS = ("vco_buf", "qdiv")
SPACINGS = ("I to Q", "Q to Ib", "Ib to Qb", "Qb to I")
CLOCK_HZ = 5.0e9
RUNS = "iq_budget_runs.txt"
TRACES = ("ckp", "ckn", "i", "q", "ib", "qb")
DRAWS = 20000
SAMPLES = 20
LIMIT_PS = 3.0

# allowances of the plan's I/Q budget, ps rms a spacing
ALLOWANCE = {"total": 0.6, "vco_buf skew": 0.4, "qdiv": 0.45}

# Gates held at one level in operation, by node name within the block. A device that
# such a gate holds off moves no edge, so it gets no run.
STATIC_LOW = {"0", "vssd", "pd", "rst"}
STATIC_HIGH = {"vddd", "rstb", "pdb"}

# device groups, first match wins
GROUPS = {
    "vco_buf": [
        ("vco_buf first stage", r"xs1[nph][pn]?$"),
        ("vco_buf gain stages 2 to 6", r"xs[2-6][nph][pn]?$"),
        ("vco_buf predriver", r"xs7[nph][pn]?$"),
        ("vco_buf output stage", r"xs8[nph][pn]?$"),
    ],
    "qdiv": [
        ("qdiv toggle input", r"xap1[pcn]$"),
        ("qdiv Y precharge", r"x[ab][pn]2p$"),
        ("qdiv Y stacks", r"x[ab][pn]2[cx]$"),
        ("qdiv Z pull-ups", r"x[ab][pn]3p$"),
        ("qdiv Z stacks", r"x[ab][pn]3[cy]$"),
        ("qdiv t stage NMOS", r"x[ab][pn]tn$"),
        ("qdiv t stage PMOS", r"x[ab][pn]tp$"),
        ("qdiv u stage NMOS", r"x[ab][pn]un$"),
        ("qdiv u stage PMOS", r"x[ab][pn]up$"),
        ("qdiv output stage", r"x[ab][pn]o[np]$"),
        ("qdiv cross-coupled pair", r"xc[ab][pn][np]$"),
        ("qdiv dummy loads", r"xd\w+$"),
        ("qdiv reset inverter", r"xrsti[np]$"),
    ],
}


class BudgetError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


# netlist

def instances(deck_text, cells):
    """Top-level instances of the budget's blocks in a deck: (name, block)."""
    found = []
    for line in deck_text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in BLOCKS:
            found.append((words[0].lower(), words[-1].lower()))
    missing = set(BLOCKS) - {block for _, block in found}
    if missing:
        raise BudgetError(f"the deck has no instance of {', '.join(sorted(missing))}")
    for block in BLOCKS:
        if block not in cells:
            raise BudgetError(f"no subcircuit {block} in the netlist")
    return found


def subckt_defaults(cells_text):
    """Parameters with their default expressions, from each .subckt line and its .param lines."""
    defaults = {}
    current = None
    for line in re.sub(r"\n\+", " ", cells_text).splitlines():
        line = line.split("$")[0].strip().lower()
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            defaults[current] = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", " ".join(words[2:])))
        elif words[0] == ".ends":
            current = None
        elif words[0] == ".param" and current:
            defaults[current].update(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line[6:]))
    return defaults


class ScopeNames(dict):
    """Parameter names of one subcircuit instance, each evaluated when first used."""

    def __init__(self, expressions, outer=None):
        super().__init__(sqrt=math.sqrt, abs=abs, min=min, max=max)
        self.expressions = expressions
        self.outer = outer

    def __missing__(self, name):
        if name in self.expressions:
            value = evaluate(self.expressions.pop(name), self)
        elif self.outer is not None:
            value = self.outer[name]
        else:
            raise BudgetError(f"parameter {name} is not defined")
        self[name] = value
        return value


def devices(deck_text, cells_text):
    """Every kit MOSFET of the blocks, as dicts with path, block, name, model, w, l and gate."""
    cells = subcircuits(cells_text)
    defaults = subckt_defaults(cells_text)
    top = ScopeNames(parameter_pairs(deck_text))
    found = []

    def walk(path, block, subckt, mapping, scope):
        for words in cells[subckt][1]:
            if not words[0].lower().startswith("x"):
                continue
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            params = dict(re.findall(r"(\w+)=(\S+)", " ".join(words[1:]).lower()))
            model, nodes = nodes[-1], [mapping.get(node, node) for node in nodes[:-1]]
            name = words[0].lower()
            if re.match(r"sky130_fd_pr__[np]fet_", model):
                if len(nodes) != 4:
                    raise BudgetError(f"{path}.{name} has {len(nodes)} terminals, not 4")
                if "w" not in params or "l" not in params:
                    raise BudgetError(f"{path}.{name} has no w or l")
                size = {key: evaluate(params[key], scope) for key in ("w", "l")}
                found.append({"path": f"{path}.{name}", "block": block, "name": name, "model": model,
                              "gate": nodes[1], **size})
            elif model in cells:
                ports = [port.lower() for port in cells[model][0]]
                inner = dict(defaults.get(model, {}))
                inner.update({key: str(evaluate(value, scope)) for key, value in params.items()})
                walk(f"{path}.{name}", block, model, dict(zip(ports, nodes)), ScopeNames(inner, top))

    for instance, block in instances(deck_text, cells):
        walk(instance, block, block, {}, ScopeNames(dict(defaults.get(block, {})), top))
    return found


def is_static_off(device):
    gate = device["gate"].split(".")[-1]
    if device["model"].startswith("sky130_fd_pr__nfet"):
        return gate in STATIC_LOW
    return gate in STATIC_HIGH


def ngspice_name(device):
    """The MOSFET inside the kit's subcircuit, as ngspice names it."""
    return f"m.{device['path']}.m{device['model']}"


def group_of(device):
    for label, pattern in GROUPS[device["block"]]:
        if re.search(pattern, device["name"]):
            return label
    return f"{device['block']} other"


def write_device_list(deck_path, cells_text):
    """Rewrite the deck's foreach line with every device that a threshold step can move."""
    text = deck_path.read_text()
    shifted = [ngspice_name(device) for device in devices(text, cells_text) if not is_static_off(device)]
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("foreach device ")), None)
    if start is None:
        raise BudgetError(f"{deck_path}: no 'foreach device' line")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+ "):
        end += 1
    listed = ["foreach device " + shifted[0]] + [f"+ {name}" for name in shifted[1:]]
    deck_path.write_text("\n".join(lines[:start] + listed + lines[end:]) + "\n")
    return len(shifted)



# kit mismatch law

def spice_expression(text):
    """A kit parameter expression as Python, names in lower case."""
    text = text.strip().strip("{}'\"").lower().replace("^", "**")
    if re.search(r"[^\w\s.+\-*/(),]", text):
        raise BudgetError(f"cannot read the kit expression {text!r}")
    return text


def parameter_pairs(text):
    """name = value pairs of the .param lines and their continuations."""
    pairs = {}
    text = "\n".join(line.split(";")[0] for line in text.splitlines())
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", line[6:]):
                pairs[name.lower()] = value
    return pairs


def kit_subcircuit(models_text, model):
    """The .param pairs and delvto expression of a kit MOSFET subcircuit."""
    joined = re.sub(r"\n\+", " ", models_text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends", joined + "\n", re.S)
    if not found:
        raise BudgetError(f"the kit's models hold no subcircuit {model}")
    body = found.group(1)
    params = {}
    for line in body.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line[6:]):
                params[name.lower()] = value
    delvto = re.search(r"(?i)\bdelvto\s*=\s*(\{[^}]*\}|'[^']*')", body)
    if not delvto:
        raise BudgetError(f"{model} carries no delvto in the kit's models")
    return params, delvto.group(1)


def evaluate(expression, names):
    try:
        return float(eval(spice_expression(expression), {"__builtins__": {}}, names))
    except (NameError, SyntaxError, TypeError, ZeroDivisionError) as error:
        raise BudgetError(f"cannot evaluate {expression!r}: {error}") from None


class KitNames(dict):
    """Names for a kit expression: instance, subcircuit and matching constants, one draw."""

    def __init__(self, instance, params, constants, draw, offset):
        super().__init__(instance, sqrt=math.sqrt, abs=abs, min=min, max=max)
        self.params = params
        self.constants = constants
        self.draw = draw
        self.offset = offset

    def __missing__(self, name):
        if name == "agauss":
            return lambda nominal, spread, sigmas: nominal + spread / sigmas * self.draw
        if name in self.params:
            value = evaluate(self.params.pop(name), self)
        elif name.startswith("sw_mm_") or name == "mismatch_factor":
            if name not in self.constants:
                raise BudgetError(f"the kit defines no {name}")
            value = evaluate(self.constants[name], self)
        elif name == "mc_mm_switch":
            value = 1.0
        elif name.startswith("sw_"):
            # corner offsets drop out of the sigma; the check in kit_sigma proves it
            value = self.offset
        else:
            raise BudgetError(f"the kit expression needs {name}, which is not known here")
        self[name] = value
        return value


def kit_sigma(models_text, constants, model, width, length):
    """One sigma of delvto in volts for one device, from the kit's own expression."""
    params, delvto = kit_subcircuit(models_text, model)
    instance = {"w": width, "l": length, "mult": 1.0, "nf": 1.0}
    params = {name: value for name, value in params.items() if name not in instance}

    def value(draw, offset):
        return evaluate(delvto, KitNames(instance, dict(params), constants, draw, offset))

    sigma = value(1, 0) - value(0, 0)
    for draw, offset in ((2, 0), (1, 0.05)):
        other = value(draw, offset) - value(draw - 1, offset)
        if not math.isclose(other, sigma, rel_tol=1e-6, abs_tol=1e-12):
            raise BudgetError(f"delvto of {model} is not linear in the mismatch draw")
    if not sigma > 0:
        raise BudgetError(f"{model} has no threshold mismatch in the kit's models")
    return sigma


def kit_files(deck_text):
    """The FET models, matching constants and mismatch factor that a run included."""
    includes = re.findall(r"(?im)^\.include\s+(\S+)", deck_text)
    paths = {}
    for name in ("models_fet.spice", "models_global.spice"):
        found = [path for path in includes if path.endswith(name)]
        if not found:
            raise BudgetError(f"the run includes no {name}")
        path = pathlib.Path(found[0])
        if not path.is_file():
            raise BudgetError(f"{path}: no such file (is the SKY130 kit installed under PDK_ROOT?)")
        paths[name] = path
    constants = parameter_pairs(paths["models_global.spice"].read_text())
    constants.update(parameter_pairs(deck_text))
    return paths["models_fet.spice"].read_text(), constants


# runs of the deck

def read_runs(folder):
    """Settings and runs that the deck listed: (settings, [(index, device, step)])."""
    path = folder / RUNS
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        settings = dict(zip(lines[0][::2], (float(word) for word in lines[0][1::2])))
        runs = []
        for words in lines[1:-1]:
            if words[0] != "run" or len(words) != 5:
                raise ValueError(" ".join(words))
            runs.append((int(words[1]), words[2], float(words[4]) - float(words[3])))
        done = lines[-1]
        if done[0] != "done" or int(done[1]) != len(runs) - 1:
            raise ValueError(" ".join(done))
    except (IndexError, ValueError) as error:
        raise BudgetError(f"{path}: unreadable line ({error})") from None
    for key in ("vdd", "freq", "shift"):
        if key not in settings:
            raise BudgetError(f"{path}: no {key} on its first line")
    if not runs or runs[0][:2] != (0, "nominal"):
        raise BudgetError(f"{path}: the first run is not the nominal one")
    if [index for index, _, _ in runs] != list(range(len(runs))):
        raise BudgetError(f"{path}: runs are missing or out of order")
    return settings, runs


def qdiv_bench():
    spec = importlib.util.spec_from_file_location("qdiv_bench", ROOT / "benches" / "qdiv.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_figures(path, vdd, bench):
    """Four spacing errors and the mean of t(ckn rise) - t(ckp rise) - T/2, in seconds."""
    table = measure.load_table(path, TRACES)
    with contextlib.redirect_stdout(io.StringIO()):
        start, window, errors = bench.phase_spacing(table, vdd)
    clock = measure.crossings(table["time"][window], table["ckp"][window], vdd / 2, "rise")
    other = measure.crossings(table["time"][window], table["ckn"][window], vdd / 2, "rise")
    skews = [other[other > edge][0] - edge - 0.5 / CLOCK_HZ for edge in clock if np.any(other > edge)]
    if len(skews) < 3:
        raise BudgetError(f"{path}: fewer than three ckp edges with a ckn edge after them")
    return np.array([*errors, float(np.mean(skews))])



# budget

def sensitivities(folder, deck_text, cells_text):
    """Nominal figures and, for each device, its figures' change per volt and its kit sigma."""
    settings, runs = read_runs(folder)
    if not math.isclose(settings["freq"], CLOCK_HZ, rel_tol=1e-6):
        raise BudgetError(f"the deck ran at {settings['freq'] / 1e9:g} GHz, not {CLOCK_HZ / 1e9:g} GHz")
    models_text, constants = kit_files(deck_text)
    known = {ngspice_name(device): device for device in devices(deck_text, cells_text)}
    unrun = sorted(name for name, device in known.items()
                   if not is_static_off(device) and name not in {run[1] for run in runs})
    if unrun:
        raise BudgetError(f"{len(unrun)} devices have no run, the first {unrun[0]}")
    bench = qdiv_bench()
    vdd = settings["vdd"]
    nominal = run_figures(folder / "iq_budget_0.txt", vdd, bench)
    say("nominal: spacing errors " + ", ".join(f"{value * 1e12:+.3f}" for value in nominal[:4])
        + f" ps, ckn - ckp - T/2 {nominal[4] * 1e12:+.3f} ps")
    rows = []
    for index, name, step in runs[1:]:
        if name not in known:
            raise BudgetError(f"run {index} shifts {name}, which is not in vco_buf or qdiv")
        if not step > 0:
            raise BudgetError(f"run {index} did not move the threshold of {name}")
        device = known[name]
        figures = run_figures(folder / f"iq_budget_{index}.txt", vdd, bench)
        sigma = kit_sigma(models_text, constants, device["model"], device["w"], device["l"])
        rows.append({**device, "group": group_of(device), "sigma": sigma,
                     "slope": (figures - nominal) / step})
        say(f"run {index} {device['path']}: sigma {sigma * 1e3:.2f} mV, one sigma moves "
            + " ".join(f"{value * 1e12:+.3f}" for value in rows[-1]["slope"] * sigma) + " ps")
    return nominal, rows


def group_table(rows):
    """(group, devices, sigma of each figure in s) by group, largest spacing variance first."""
    groups = {}
    for row in rows:
        count, variance = groups.get(row["group"], (0, np.zeros(5)))
        groups[row["group"]] = (count + 1, variance + (row["slope"] * row["sigma"]) ** 2)
    table = [(name, count, np.sqrt(variance)) for name, (count, variance) in groups.items()]
    return sorted(table, key=lambda item: (-float(np.sum(item[2][:4] ** 2)), item[0]))


def total(table, block=None):
    variance = sum(sigma ** 2 for name, _, sigma in table if block is None or name.startswith(block))
    return np.sqrt(variance) if isinstance(variance, np.ndarray) else np.zeros(5)


def predicted_worst(nominal, rows, draws=DRAWS, seed=1):
    """Largest of the four spacing errors over random draws of the linear model, in s."""
    generator = np.random.default_rng(seed)
    slopes = np.array([row["slope"][:4] * row["sigma"] for row in rows])
    errors = nominal[:4] + generator.standard_normal((draws, len(rows))) @ slopes
    return np.max(np.abs(errors), axis=1)


def read_samples(folder, count=None):
    """Four spacing errors and iq_error_ps of every mismatch sample in a qdiv run folder, in ps."""
    logs = sorted(pathlib.Path(folder).glob("*_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise BudgetError(f"{folder}: no mismatch sample logs")
    if count is not None and len(logs) != count:
        raise BudgetError(f"{folder}: {len(logs)} mismatch samples, not {count}")
    samples = []
    for path in logs:
        text = path.read_text()
        spacing = re.findall(r"(?m)^spacings from a quarter period: (.*)$", text)
        worst = re.findall(r"(?m)^iq_error_ps = (\S+)\s*$", text)
        if len(spacing) != 1 or len(worst) != 1:
            raise BudgetError(f"{path}: no single spacing line and iq_error_ps")
        values = re.findall(r"(\S+)-(\S+) ([+-][0-9.]+) ps", spacing[0])
        if [f"{first}-{second}" for first, second, _ in values] != ["i-q", "q-ib", "ib-qb", "qb-i"]:
            raise BudgetError(f"{path}: unreadable spacing line")
        try:
            samples.append([float(value) for _, _, value in values] + [float(worst[0])])
        except ValueError:
            raise BudgetError(f"{path}: iq_error_ps is not a number") from None
    return np.array(samples)


def format_table(nominal, table, markdown=False):
    head = ["Group", "Devices", *(f"{name}, ps" for name in SPACINGS), "ckn - ckp, ps", "Share, %"]
    whole = total(table)
    spacing_variance = float(np.sum(whole[:4] ** 2))
    body = []
    for name, count, sigma in table:
        share = 100 * float(np.sum(sigma[:4] ** 2)) / spacing_variance
        body.append([name, str(count), *(f"{value * 1e12:.3f}" for value in sigma), f"{share:.1f}"])
    for label, block in (("vco_buf, root-sum-square", "vco_buf"), ("qdiv, root-sum-square", "qdiv"),
                         ("all, root-sum-square", None)):
        sigma = total(table, block)
        share = 100 * float(np.sum(sigma[:4] ** 2)) / spacing_variance
        count = sum(count for name, count, _ in table if block is None or name.startswith(block))
        body.append([label, str(count), *(f"{value * 1e12:.3f}" for value in sigma), f"{share:.1f}"])
    body.append(["nominal error", "", *(f"{value * 1e12:+.3f}" for value in nominal), ""])
    if markdown:
        lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in body])
    widths = [max(len(row[column]) for row in [head, *body]) for column in range(len(head))]
    return "\n".join("  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                               for column, (cell, width) in enumerate(zip(row, widths)))
                     for row in [head, *body])


def format_comparison(nominal, rows, samples):
    worst = predicted_worst(nominal, rows) * 1e12
    over = float(np.mean(worst > LIMIT_PS))
    lines = [
        f"budget, {DRAWS} draws of the linear model: worst spacing median {np.median(worst):.2f} ps, "
        f"5 to 95 % {np.percentile(worst, 5):.2f} to {np.percentile(worst, 95):.2f} ps, "
        f"{100 * over:.1f} % of draws over {LIMIT_PS:g} ps, "
        f"{100 * (1 - (1 - over) ** SAMPLES):.0f} % of {SAMPLES}-sample sets fail"]
    if samples is not None:
        spread = samples[:, :4].std(axis=0, ddof=1)
        lines.append(f"samples, {len(samples)} runs of the qdiv bench: sigma of each spacing "
                     + ", ".join(f"{value:.2f}" for value in spread) + " ps, iq_error_ps median "
                     f"{np.median(samples[:, 4]):.2f} ps, {samples[:, 4].min():.2f} to {samples[:, 4].max():.2f} ps, "
                     f"{int(np.sum(samples[:, 4] > LIMIT_PS))} over {LIMIT_PS:g} ps")
        whole = total(group_table(rows))
        lines.append("budget sigma of each spacing " + ", ".join(f"{value * 1e12:.2f}" for value in whole[:4])
                     + " ps")
    return "\n".join(lines)


def allowance_check(table):
    lines = []
    for label, figure, limit in (("all groups, worst spacing", np.max(total(table)[:4]), ALLOWANCE["total"]),
                                 ("vco_buf, ckn - ckp - T/2", total(table, "vco_buf")[4], ALLOWANCE["vco_buf skew"]),
                                 ("qdiv, worst spacing", np.max(total(table, "qdiv")[:4]), ALLOWANCE["qdiv"])):
        verdict = "within" if figure * 1e12 <= limit else "over"
        lines.append(f"{label}: {figure * 1e12:.3f} ps rms, {verdict} its {limit:g} ps")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("devices", help="write the deck's list of shifted devices")
    listing.add_argument("--deck", type=pathlib.Path, default=DECK)
    budget = commands.add_parser("table", help="the budget by group from a run of the deck")
    budget.add_argument("run", type=pathlib.Path, help="run folder of the iq_budget deck")
    budget.add_argument("--samples", type=pathlib.Path, help="qdiv bench folder with mismatch samples")
    budget.add_argument("--markdown", action="store_true")
    args = parser.parse_args(argv)
    try:
        if args.command == "devices":
            cells_text = "\n".join((ROOT / "blocks" / f"{block}.spice").read_text() for block in BLOCKS)
            count = write_device_list(args.deck, cells_text)
            say(f"{args.deck}: {count} devices in the foreach list")
        else:
            deck = args.run / "run.sp"
            if not deck.is_file():
                raise BudgetError(f"{deck}: no such file")
            deck_text = deck.read_text()
            cells_text = (args.run / "cells.spice").read_text()
            samples = read_samples(args.samples, SAMPLES) if args.samples else None
            nominal, rows = sensitivities(args.run, deck_text, cells_text)
            table = group_table(rows)
            say(format_table(nominal, table, args.markdown))
            say(allowance_check(table))
            say(format_comparison(nominal, rows, samples))
    except (BudgetError, BenchError, measure.MeasureError, OSError) as error:
        print(f"iq budget failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
