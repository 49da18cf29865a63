"""Inputs of the supply tests"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TEMPERATURES = (14.5, 27.0, 39.5)
SUPPLY = np.linspace(1.6, 2.0, 9)


def row_text(values):
    return "".join(f"{value: .10e} " for value in values) + "\n"


def block(temp, supply_slope, temp_slope=2.5e-3, supply=SUPPLY):
    """Rows of one temperature for V_diff = -300 mV + temp_slope*(T - 27) + supply_slope*(vdd - 1.8)."""
    vdiff = -0.3 + temp_slope * (temp - 27.0) + supply_slope * (supply - 1.8)
    vn = 0.6 - 0.8e-3 * (temp - 27.0) + 0.02 * (supply - 1.8)
    return [row_text(row) for row in np.column_stack([supply, vn + vdiff, supply, vn])]


def sweep(supply_slope, temp_slope=2.5e-3):
    return [line for temp in TEMPERATURES for line in block(temp, supply_slope, temp_slope)]


def write(case, lines, name="supply.txt"):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    (folder / name).write_text("".join(lines))
    print(f"wrote {case}/{name}")


def main():
    # Hand values, with sens = supply slope / temperature slope
    write("hand", sweep(1.0e-3))
    write("falling", sweep(-1.0e-3))
    write("flat", sweep(1.0e-3, temp_slope=0.0))
    write("inside", sweep(1.99 * 2.5e-3))
    write("past", sweep(2.01 * 2.5e-3))

    # Bad input
    good = sweep(1.0e-3)
    write("missing", [row_text([27.0, 0.3, 27.0, 0.6])], name="tempsweep.txt")
    write("garbled", good[:12] + [good[12].replace("e-", "e-x", 1)] + good[13:])
    write("nan", good[:20] + [good[20].replace(good[20].split()[1], "nan")] + good[21:])
    write("columns", [row_text(float(field) for field in line.split()[:3]) for line in good])
    coarse = np.linspace(1.6, 2.0, 5)
    write("coarse", [line for temp in TEMPERATURES for line in block(temp, 1.0e-3, supply=coarse)])
    write("order", good[:9] + block(27.0, 1.0e-3, supply=SUPPLY[::-1]) + good[18:])
    disagree = [float(field) for field in good[4].split()]
    disagree[2] += 0.05
    write("disagree", good[:4] + [row_text(disagree)] + good[5:])


if __name__ == "__main__":
    main()
