#!/usr/bin/env python3
# quadrature divider layout

import argparse
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from sky130 import Block  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# The four rails are four rows in ring order, I, Q, Ib, Qb, so every Z node reaches the
# next stage's sampling input across exactly one row. Each row has the same slots at the
# same x: Y stack, Z stack, reset device, toggle input or its copy, taper, cross pair,
# output, div16 copies. The toggle input follows the Z stack to keep the Z node short.
# The cross pair of I and Ib sits in the Q row and that of Q and Qb in the Ib row, and the
# copy of a sampling input on bnz in the Ib row, so that each of these nets also crosses
# one row. The reset inverter sits beside the reset devices, because its outputs ran along
# the u nodes when it was placed at the end of the row.
STAGE, TOGGLE, TAPER, CROSS, OUTPUT = 0.0, 5.8, 9.6, 13.0, 16.6


def rail(name, toggle_n, toggle_p, set_n, set_p, cross_n=(), cross_p=(), loads_n=(), loads_p=()):
    nmos = [STAGE, [f"x{name}2c", f"x{name}2x"], [f"x{name}3c", f"x{name}3y"]] + set_n + [TOGGLE] + toggle_n
    nmos += [TAPER, [f"x{name}tn"], [f"x{name}un"], CROSS] + list(cross_n) + [OUTPUT, [f"x{name}on"]] + list(loads_n)
    pmos = [STAGE, [(f"x{name}2p", 2)], [(f"x{name}3p", 2)]] + set_p + [TOGGLE] + toggle_p
    pmos += [TAPER, [f"x{name}tp"], [(f"x{name}up", 2)], CROSS] + list(cross_p) + [OUTPUT, [(f"x{name}op", 4)]]
    pmos += list(loads_p)
    return nmos, pmos


def output_path(name):
    """GDS path from the command line, checked for writing before anything is drawn."""
    parser = argparse.ArgumentParser(description=f"Draw {name} from blocks/{name}.spice and write it as GDS.")
    parser.add_argument("output", nargs="?", type=pathlib.Path, default=ROOT / "build" / "layout" / f"{name}.gds",
                        help=f"GDS file to write (default build/layout/{name}.gds)")
    path = parser.parse_args().output
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=path.parent):
            pass
    except OSError as exc:
        sys.exit(f"error: cannot write {path}, because {path.parent} is not a writable folder ({exc.strerror}); "
                 "give another output path")
    return path


def main():
    out = output_path("qdiv")
    block = Block("qdiv", ROOT / "blocks/qdiv.spice", "qdiv")

    # I rail, with the real toggle input and the reset inverter beside the reset devices
    block.row(*rail("ap", [["xap1n"]], [["xap1p", "xap1c"]], [["xappad"], ["xrstin"]], [["xapset"], ["xrstip"]]))

    # Q rail, the toggle copy and the clock gate copy on ckn
    block.row(*rail("bp", [["xdz0n"]], [["xdz0p"], ["xdc"]], [["xbppad"]], [["xbpset"]],
                    cross_n=[["xcapn"], ["xcann"]], cross_p=[["xcapp"], ["xcanp"]],
                    loads_n=[["xdlqn"], ["xdmqn"]], loads_p=[["xdlqp"], ["xdmqp"]]))

    # Ib rail, with the sampling input copy on bnz
    block.row(*rail("an", [["xdz1n"]], [["xdz1p"]], [["xanset"], ["xdx"]], [["xanpad"]],
                    cross_n=[["xcbpn"], ["xcbnn"]], cross_p=[["xcbpp"], ["xcbnp"]],
                    loads_n=[["xdlibn"], ["xdmibn"]], loads_p=[["xdlibp"], ["xdmibp"]]))

    # Qb rail
    block.row(*rail("bn", [["xdz2n"]], [["xdz2p"]], [["xbnset"]], [["xbnpad"]],
                    loads_n=[["xdlqbn"], ["xdmqbn"]], loads_p=[["xdlqbp"], ["xdmqbp"]]))

    block.build({"ckp": "left", "ckn": "left", "rst": "top", "i": "right", "q": "right", "ib": "right", "qb": "right"})
    block.write(out)


if __name__ == "__main__":
    main()
