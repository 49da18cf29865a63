"""Supply sensitivity against the rail's native stack"""

import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Let the script run from a checkout that is not installed
ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hyatherm import schematic
from hyatherm.sizing import cores

SEGMENTS = (1, 2, 4, 8, 12, 16)
CORNERS = ("tt", "sf")


def with_native_stack(netlist_text, count, width, length):
    """The block's netlist with its native follower redrawn as count segments from vdd to rail."""
    # Join continuation lines first, so that a device is one line
    joined = re.sub(r"\n\+", " ", netlist_text)
    kept = [line for line in joined.splitlines() if not re.match(r"XMnat_\d+ ", line)]
    nodes = ["vdd"] + [f"nat_{k}" for k in range(1, count)] + ["rail"]
    stack = [f"XMnat_{k} {nodes[k - 1]} rg {nodes[k]} vss sky130_fd_pr__nfet_03v3_nvt L={length:g} W={width:g} nf=1 m=1"
             for k in range(1, count + 1)]
    end = kept.index(".ends")
    return "\n".join(kept[:end] + stack + kept[end:]) + "\n"


def figures(count, corner):
    sizing = schematic.load_sizing(cores.SIZING)
    native = sizing["cores"]["devices"]["Mnat"]
    with tempfile.TemporaryDirectory(prefix="study-") as work:
        netlist = cores.netlists(sizing, work)
        text = netlist.read_text()

        # Keep the reference's subckt and redraw only the block's stack
        netlist.write_text(with_native_stack(text, count, native["w"], native["l"]))
        low, high = (cores.check_run(netlist, corner, vdd) for vdd in (1.6, 2.0))
    middle = 5
    slope = (low["slope"] + high["slope"]) / 2
    sens = abs(high["vdiff"][middle] - low["vdiff"][middle]) / 0.4 / slope
    worst = float(np.max(np.abs(high["vdiff"] - low["vdiff"])) / 0.4 / slope)
    return {"rail": low["rail"][middle], "sens": sens, "worst": worst, "lin_err": low["lin_err"],
            "headroom": low["margins"]["Mnat"]}


def main():
    jobs = [(count, corner) for count in SEGMENTS for corner in CORNERS]
    print(f"rail study: native stacks of {', '.join(map(str, SEGMENTS))} segments at {', '.join(CORNERS)}", flush=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        values = dict(zip(jobs, pool.map(lambda job: figures(*job), jobs)))
    print("| segments | corner | rail at 22.5 C, 1.6 V (V) | sensitivity at 22.5 C (C/V) | worst over T (C/V) "
          "| lin_err at 1.6 V (C) | least vdd - rail at 1.6 V (mV) |")
    print("|---|---|---|---|---|---|---|")
    for (count, corner), value in values.items():
        print(f"| {count} | {corner} | {value['rail']:.3f} | {value['sens']:.2f} | {value['worst']:.2f} | "
              f"{value['lin_err']:.2f} | {value['headroom'] * 1e3:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
