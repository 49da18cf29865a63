"""Inputs of the dvbe tests"""

import json
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TEMP = np.linspace(-40.0, 85.0, 11)
IDEALITY = 1.012
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
HOTTEST = 85.0 + ZERO_CELSIUS


def row_text(values):
    return "".join(f"{value: .10e} " for value in values) + "\n"


def outer_vbe(temp):
    return 0.70 - 1.9e-3 * (temp - 27.0)


def ideal_dvbe(temp, ratio=8, ideality=IDEALITY):
    return ideality * BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE * math.log(ratio)


def sweep(dvbe, temp=TEMP):
    outer = outer_vbe(temp)
    rows = np.column_stack([temp, outer + dvbe, temp, outer])
    return [row_text(row) for row in rows]


def write(name, lines):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    (folder / "dvbe.txt").write_text("".join(lines))


def main():
    (HERE / "ideality.json").write_text(json.dumps(
        {"generator": "python3 -m hyatherm.benches.ideality", "ideality": IDEALITY}, indent=1) + "\n")
    (HERE / "bad_ideality").mkdir(exist_ok=True)
    (HERE / "bad_ideality" / "garbled.json").write_text('{"generator": "python3 -m hyatherm.benches.ideality", "ide\n')
    (HERE / "bad_ideality" / "stranger.json").write_text(json.dumps({"generator": "by hand", "ideality": IDEALITY}) + "\n")
    (HERE / "bad_ideality" / "text.json").write_text(json.dumps(
        {"generator": "python3 -m hyatherm.benches.ideality", "ideality": "1.012"}) + "\n")
    (HERE / "bad_ideality" / "wide.json").write_text(json.dumps(
        {"generator": "python3 -m hyatherm.benches.ideality", "ideality": 1.5}) + "\n")

    # Readings with a known error, largest at 85 C for a gain error
    base = ideal_dvbe(TEMP)
    write("ideal", sweep(base))
    write("high", sweep(1.015 * base))
    write("inside", sweep((1 + 0.99 / HOTTEST) * base))
    write("past", sweep((1 + 1.01 / HOTTEST) * base))
    write("ratio_one", sweep(0.0 * base))

    # Data that must be refused
    (HERE / "missing").mkdir(exist_ok=True)
    (HERE / "missing" / "stdout.txt").write_text("ngspice stopped before wrdata\n")
    lines = sweep(base)
    write("garbled", lines[:4] + [lines[4].replace("e-01", "x-01", 1)] + lines[5:])
    write("nan", lines[:6] + [lines[6].split()[0] + " nan " + " ".join(lines[6].split()[2:]) + "\n"] + lines[7:])
    write("columns", [" ".join(line.split()[:3]) + "\n" for line in lines])
    coarse = np.linspace(-40.0, 85.0, 6)
    write("coarse", sweep(ideal_dvbe(coarse), coarse))
    shifted = [line.split() for line in lines]
    shifted[3][2] = f"{float(shifted[3][2]) + 0.5: .10e}"
    write("disagree", [" ".join(fields) + "\n" for fields in shifted])
    print(f"make_cases: wrote the dvbe cases in {HERE}")


if __name__ == "__main__":
    main()
