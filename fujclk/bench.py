"""Bench runs under signoff"""

import math
import os
import pathlib
import re
import resource
import subprocess

from fujclk import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def cpu_seconds():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def set_params(text, params):
    """Set values on a deck's .param lines; every name must be there."""
    lines = text.splitlines()
    for name, value in params.items():
        pattern = re.compile(rf"(\s){re.escape(name)}=\S+")
        for index, line in enumerate(lines):
            if line.lower().startswith(".param") and pattern.search(line):
                text_value = f"{value:.6g}" if isinstance(value, (int, float)) else str(value)
                lines[index] = pattern.sub(lambda match: f"{match.group(1)}{name}={text_value}", line, count=1)
                break
        else:
            raise BenchError(f"no parameter {name} on the deck's .param lines")
    return "\n".join(lines) + "\n"


def printed(log, name):
    """The last value that a deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if not found:
        raise BenchError(f"the deck printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"the deck printed {name} = {found[-1]}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


class Bench:
    """The corner's header and netlist from signoff, a work folder, and the CPU of each ngspice run."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)} (run it through `signoff sim`)")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        if not self.folder.is_dir():
            raise BenchError(f"{self.folder}: no such folder")
        self.vdd = self._vdd()
        self.corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        self.process = os.environ.get("SIGNOFF_PROCESS", "")
        self.cpu_s = 0.0
        self.last_cpu_s = 0.0
        os.environ["ROOT"] = str(ROOT)

    # supply from signoff, or from the header's .param vdd
    def _vdd(self):
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", self.header.read_text())
            if not found:
                raise BenchError(f"SIGNOFF_VDD is not set and {self.header} has no .param vdd")
            text = found[1]
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"the supply is not a number: {text!r}") from None
        if not 1.0 < value < 2.5:
            raise BenchError(f"the supply reads {value} V")
        return value

    def write_deck(self, deck, label=None, params=None, includes=(), lines=()):
        """Write benches/DECK with the corner's includes after its title line and `lines` before .control."""
        source = BENCHES / deck
        if not source.is_file():
            raise BenchError(f"{source}: no such deck")
        title, _, body = source.read_text().partition("\n")
        head = [title, f".include {self.header}", f".include {self.netlist}"]
        head += [f".include {path}" for path in includes]
        text = set_params("\n".join(head) + "\n" + body, params or {})
        if lines:
            marker = re.search(r"(?im)^\.control\b", text)
            if not marker:
                raise BenchError(f"{source}: no .control block")
            text = text[:marker.start()] + "\n".join(lines) + "\n" + text[marker.start():]
        path = self.folder / f"{label or source.stem}.sp"
        path.write_text(text)
        return path

    def run_deck(self, deck, label=None, params=None, includes=(), lines=(), osdi=()):
        """Run benches/DECK at this corner; return its log, or raise on any ngspice failure."""
        path = self.write_deck(deck, label, params, includes, lines)
        return self.run_path(path, osdi)

    def run_path(self, path, osdi=()):
        """Run a written deck in the work folder; return its log."""
        path = pathlib.Path(path)
        (self.folder / ".spiceinit").write_text(SPICEINIT + "".join(f"osdi {item}\n" for item in osdi))
        before = cpu_seconds()
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        self.last_cpu_s = cpu_seconds() - before
        self.cpu_s += self.last_cpu_s
        log = result.stdout + result.stderr
        (self.folder / f"{path.stem}.log").write_text(log)
        bad = [line for line in log.splitlines()
               if re.match(r"\s*(error|fatal)", line, re.I) or "simulation(s) aborted" in line
               or "timestep too small" in line.lower() or "unable to open input file" in line.lower()]
        if result.returncode != 0 or bad:
            raise BenchError(f"ngspice failed on {path.name}: " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
        say(f"{path.stem}: {self.last_cpu_s:.0f} s of CPU")
        return log

    def table(self, name, columns):
        """Columns that a deck wrote with wrdata into the work folder."""
        try:
            return measure.load_table(self.folder / name, columns)
        except measure.MeasureError as exc:
            raise BenchError(str(exc)) from exc
