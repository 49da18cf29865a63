"""Three readings of Mna's open drain"""

import re
import sys
import tempfile
from pathlib import Path

# Let the script run from a checkout that is not installed
ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hyatherm import schematic, sim
from hyatherm.sizing import cores, pelgrom

READINGS = ("vdd", "vn", "series")
PROBE = "@m.xdut.xmnb.msky130_fd_pr__nfet_01v8[id]"


def redrawn(netlist_text, reading):
    """The block's netlist with Mna's drain on vdd (as drawn), on vn, or in series with the I1 source."""
    lines = re.sub(r"\n\+", " ", netlist_text).splitlines()
    out = []
    for line in lines:
        if line.startswith("XMna "):
            name, _, gate, source, *rest = line.split()
            drain = {"vdd": "vdd", "vn": "vn", "series": "ya"}[reading]
            line = " ".join([name, drain, gate, source] + rest)
        elif reading == "series" and line.startswith("XMp4c "):
            name, _, *rest = line.split()
            line = " ".join([name, "ya"] + rest)
        out.append(line)
    return "\n".join(out) + "\n"


def operating_point(netlist, corner="tt", temp=27.0, vdd=1.8):
    deck = (f"* Mna reading\n{sim.header(corner, temp)}.include {netlist}\n"
            + f"Vs vdd 0 {vdd}\nVo iout 0 0.9\nxdut vdd 0 vp vn iout tsense\n"
            + pelgrom.nodeset("xdut.xref", vdd, "xdut.vpg", "xdut.vng")
            + f".save all {PROBE}\n.op\n.end\n")
    result = sim.run(deck, base="build/sim/study", name="reading")
    return result.value("v(vn)"), abs(result.value(f"i({PROBE})"))


def main():
    sizing = schematic.load_sizing(cores.SIZING)
    print("Mna readings at tt, 27 C, 1.8 V", flush=True)
    print("| Mna drain on | V_N (mV) | current in Mnb (nA) |")
    print("|---|---|---|")
    with tempfile.TemporaryDirectory(prefix="study-") as work:
        text = cores.netlists(sizing, work).read_text()
        for reading in READINGS:
            netlist = Path(work) / f"tsense_{reading}.spice"
            netlist.write_text(redrawn(text, reading))
            vn, current = operating_point(netlist)
            print(f"| {reading} | {vn * 1e3:.1f} | {current * 1e9:.4g} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
