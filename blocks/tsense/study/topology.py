"""Line regulation of three reference loops"""

import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Let the script run from a checkout that is not installed
ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hyatherm.sizing import reference

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# Units from source to drain, gates tied; the start-up branch is the one first signed off
LOOPS = {
    "single devices, as first built": {"pmos": [(1, 10)], "nmos": [(1, 1)]},
    "stacks of four L 20 um segments": {"pmos": [(2, 20)] * 4, "nmos": [(4, 20)] * 4},
    "self-cascode units": {"pmos": [(8, 20), (8, 20), (20, 1)], "nmos": [(4, 20), (10, 1)]},
}
POINTS = [("tt", 27.0), ("ss", 27.0), ("ff", 27.0), ("sf", 27.0), ("fs", 27.0), ("tt", -40.0)]


def unit(name, drain, gate, source, bulk, model, segments, mult=1):
    nodes = [source] + [f"{name}_{k}" for k in range(1, len(segments))] + [drain]
    return [f"X{name}_{k} {nodes[k + 1]} {gate} {nodes[k]} {bulk} {model} W={w} L={l} mult={mult} m={mult}"
            for k, (w, l) in enumerate(segments)]


def subckt(loop):
    lines = [".subckt tsense_ref vdd vss iout vpg vng"]
    for name, drain in (("mp1", "vng"), ("mp2", "vpg"), ("mp3", "vg"), ("mpx", "x")):
        lines += unit(name, drain, "vpg", "vdd", "vdd", PFET, loop["pmos"])
    lines += unit("mn1", "vng", "vng", "vss", "vss", NFET, loop["nmos"])
    lines += unit("mn2", "vpg", "vng", "s", "vss", NFET, loop["nmos"], 8)
    lines += unit("mout", "iout", "vng", "vss", "vss", NFET, loop["nmos"])
    lines += unit("mn3", "s", "vg", "vss", "vss", NFET, [(0.5, 20)] * 8)
    lines += unit("mn4", "vg", "vg", "vss", "vss", NFET, [(0.5, 20)] * 16)
    lines += [f"Xmk1 vng x vdd vdd {PFET} W=0.42 L=4", f"Xmk2 vg x vdd vdd {PFET} W=0.42 L=4",
              f"Xmnl x vpg vg vss {NFET} W=0.42 L=16", f"Xmc vss x vss vss {NFET} W=4 L=4", ".ends"]
    return "\n".join(lines) + "\n"


def line_sensitivity(loop, corner, temp):
    with tempfile.TemporaryDirectory(prefix="study-") as work:
        netlist = Path(work) / "tsense_ref.spice"
        netlist.write_text(subckt(loop))
        return reference.supply_line(netlist, corner, temp)["line"]


def main():
    jobs = [(name, corner, temp) for name in LOOPS for corner, temp in POINTS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        values = list(pool.map(lambda job: line_sensitivity(LOOPS[job[0]], job[1], job[2]), jobs))
    table = dict(zip(jobs, values))
    heads = [f"{corner}, {temp:g} C" for corner, temp in POINTS]
    print("| loop | " + " | ".join(heads) + " |")
    print("|---|" + "---|" * len(heads))
    for name in LOOPS:
        print(f"| {name} | " + " | ".join(f"{table[(name, c, t)]:.2f}" for c, t in POINTS) + " |")
    return 0 if np.all(np.isfinite(values)) else 1


if __name__ == "__main__":
    sys.exit(main())
