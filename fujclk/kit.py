"""SKY130 corner headers and ngspice runs."""

import os
import pathlib
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
STD_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# process, resistor and capacitor corner of each named corner
CORNERS = {
    "tt_1v80_27C": ("tt", "nom", "typical", 1.80, 27),
    "ss_1v71_125C": ("ss", "high", "high", 1.71, 125),
    "ff_1v89_m40C": ("ff", "low", "low", 1.89, -40),
}

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class KitError(RuntimeError):
    pass


def header(corner):
    """Return the model lines of a corner, as signoff writes them."""
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, res, cap, vdd, temp = CORNERS[corner]
    if not COMBINED.is_dir():
        raise KitError(f"no SKY130 models under {COMBINED} (set PDK_ROOT to the folder that holds sky130A)")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    lines = [f"* {corner}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    continuous = COMBINED / "continuous"
    lines += [f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{res}.spice",
              f".include {continuous}/parameters_cap_{'nom' if cap == 'typical' else cap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice",
              f".include {COMBINED}/rescap/{rescap}__lin.spice",
              f".temp {temp}",
              f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(deck_path, workdir, timeout=None):
    """Run one ngspice deck in batch mode; raise on any failure."""
    workdir = pathlib.Path(workdir)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise KitError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise KitError(f"ngspice timed out on {deck_path}") from exc
    log = result.stdout + result.stderr
    (workdir / (pathlib.Path(deck_path).stem + ".log")).write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or bad:
        raise KitError(f"ngspice failed on {deck_path}: " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
    return log
