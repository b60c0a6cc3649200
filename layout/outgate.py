#!/usr/bin/env python3
# Output gate layout

import argparse
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from sky130 import Block  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PHASES = ("i", "ib", "q", "qb")

# The I and Ib dummies sit under the end of the first Q flop, so the I tracks on the
# synchroniser rows reach as far as the Q tracks.
DUMMY_AT = ([29.0], [29.0])


def inverter(n, p):
    return [[n]], [[p]]


def latch(name):
    nmos = [[f"{name}_xtn"], [f"{name}_xkopenb", f"{name}_xkn", f"{name}_xkclrn"], [f"{name}_xon"]]
    pmos = [[f"{name}_xtp"], [f"{name}_xkopen", f"{name}_xkp", f"{name}_xkclr"], [f"{name}_xop"]]
    return nmos, pmos


# order a flop from input to output, or from output to input when mirrored
def flop(name, mirrored=False):
    nmos = [["xmtn"], ["xmxnb", "xmxna", "xstn"], ["xmfn", "xmfck", "xsfclrn", "xsfn", "xsfckb"], ["xson"]]
    pmos = [["xmtp"], ["xmxpb", "xmxpa", "xstp"], ["xmfp", "xmfckb", "xsfclr", "xsfck"], ["xsfp"], ["xsop"]]
    if mirrored:
        nmos = [["xson"], ["xsfckb", "xsfn", "xsfclrn", "xmfck", "xmfn"], ["xstn", "xmxna", "xmxnb"], ["xmtn"]]
        pmos = [["xsop"], ["xsfp"], ["xsfck", "xsfclr", "xmfckb", "xmfp"], ["xstp", "xmxpa", "xmxpb"], ["xmtp"]]
    return ([[f"{name}_{device}" for device in chain] for chain in nmos],
            [[f"{name}_{device}" for device in chain] for chain in pmos])


# chain the clock gate and the mux stage of one phase
def phase_path(phase):
    nmos = [[f"xg{phase}nc", f"xg{phase}ne"], [f"xo{phase}nb", f"xo{phase}na"]]
    pmos = [[f"xg{phase}pe"], [(f"xg{phase}pc", 2)], [(f"xo{phase}pb", 2)], [f"xo{phase}pa"]]
    return nmos, pmos


def nor(name, inputs):
    nmos = [[f"{name}n{suffix}" for suffix in inputs]]
    pmos = [[f"{name}p{suffix}" for suffix in inputs]]
    return nmos, pmos


def join(*cells):
    nmos, pmos = [], []
    for cell_nmos, cell_pmos in cells:
        nmos += cell_nmos
        pmos += cell_pmos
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
    output = output_path("outgate")
    block = Block("outgate", ROOT / "blocks" / "outgate.spice", "outgate")

    # draw the Ib and I gates below the synchronisers
    block.row(*join(latch("xenib"), phase_path("ib")))
    block.row(*join(latch("xeni"), phase_path("i")))

    # put one Q flop and one I flop or dummy on each synchroniser row
    # The four phases then see the same clock load and wire. The I flop sits beside the
    # first Q flop that it samples, because that path has 300 ps.
    sync = len(block.rows)
    block.row(*join(nor("xpie", "0123"), inverter("xeibn", "xeibp"), inverter("xs2bn", "xs2bp"),
                    flop("xpsync2", True), flop("xpsync1", True)))
    block.row(*join(nor("xpia", "abc"), inverter("xeqbn", "xeqbp"), inverter("xs2qbn", "xs2qbp"),
                    flop("xpsync2q", True), DUMMY_AT, ([["xdin"], ["xdibn"]], [["xdip"], ["xdibp"]])))

    # draw the Q and Qb gates above them
    block.row(*join(latch("xenq"), phase_path("q")))
    block.row(*join(latch("xenqb"), phase_path("qb")))

    # place the clear, the PLL request and the reference pass gates
    block.row(*join(
        ([["xpclrna", "xpclrnb"]], [["xpclrpa", "xpclrpb"]]),
        ([["xrunn", "xpdn"], ["xbypn"]], [["xrunp", "xpdp"], ["xbypp"]]),
        ([["xpreqna", "xpreqnb", "xpreqnc"], ["xpreqbn"]], [["xpreqpa", "xpreqpb", "xpreqpc"], ["xpreqbp"]]),
        ([["xpsiqna", "xpsiqnb"]], [["xpsiqpa", "xpsiqpb"]]),
        ([["xpsibqbna", "xpsibqbnb"]], [["xpsibqbpa", "xpsibqbpb"]]),
    ))

    # place the reference request with its synchroniser, then the buffer and the reference latches
    block.row(*join(
        ([["xrina", "xrinb", "xrinc"]], [["xripa", "xripb", "xripc"]]),
        ([["xrreqna", "xrreqnb", "xrreqnc"], ["xrreqbn"]], [["xrreqpa", "xrreqpb", "xrreqpc"], ["xrreqbp"]]),
        flop("xrsync"),
        inverter("xrsbn", "xrsbp"),
    ))
    block.row(*join(
        ([["xcrn"], ["xcrbn"], ["xcrln"]], [["xcrp"], ["xcrbp"], ["xcrlp"]]),
        latch("xrenp"),
        inverter("xrenpbn", "xrenpbp"),
        latch("xrenn"),
    ))

    # bring every phase in on the first synchroniser row
    sides = {phase: "left" for phase in PHASES}
    sides.update({f"o{phase}": "right" for phase in PHASES})
    sides.update({port: "top" for port in ("ref", "gate_en", "bypass", "run", "pd")})
    block.build(sides, {phase: sync for phase in PHASES})
    block.write(str(output))


if __name__ == "__main__":
    main()
