"""Write the hand-made inputs of tests/test_mim.py; the deck case is copied from a run (see README.md)"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent


def row(hertz, current_im, current_re=0.0):
    # The columns of wrdata with wr_singlescale: scale (frequency), hertz, Re and Im of i(vtop)
    return f" {hertz:.8e}  {hertz:.8e}  {current_re:.8e} {current_im:.8e} \n"


def write(case, text, name="mim_ac.txt"):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    (folder / name).write_text(text)


# 1 pF at 1 MHz and 1 V draws 2 pi 1e6 1e-12 A, which the source takes as a negative imaginary current
ONE_PF = -2 * math.pi * 1e6 * 1e-12
write("hand", row(1e6, ONE_PF))
write("garbled", row(1e6, ONE_PF).replace("e-06", "x-06"))
write("columns", f" {1e6:.8e}  {1e6:.8e}  {ONE_PF:.8e} \n")
write("two_rows", row(1e6, ONE_PF) + row(2e6, 2 * ONE_PF))
write("missing", "ngspice stopped before wrdata\n", name="run.txt")
