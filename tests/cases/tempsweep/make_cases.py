"""Inputs of the tempsweep tests"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TEMP = np.linspace(-40.0, 85.0, 11)
MIDDLE = 22.5
OFFSET = -0.3
SLOPE = 2e-3

# On this grid a parabola a*(T - 22.5)^2 leaves its best-fit line by at most 2343.75*|a| V, at both ends
PARABOLA_PEAK = 2343.75


def row_text(values):
    return "".join(f"{value: .10e} " for value in values) + "\n"


def table(temp, vp, vn, idd, iout):
    rows = np.column_stack([temp, vp, temp, vn, temp, idd, temp, iout])
    return [row_text(row) for row in rows]


def negative_input(temp=TEMP):
    return 0.62 - 0.9e-3 * (temp - 27.0)


def supply_current(temp=TEMP):
    return 120e-9 * (1.0 + 0.004 * (temp - 27.0))


def reference_current(temp=TEMP, scale=10e-9):
    return scale * (1.0 + 1500e-6 * (temp - 27.0))


def sweep(vdiff, idd=None, iout=None):
    vn = negative_input()
    idd = supply_current() if idd is None else idd
    iout = reference_current() if iout is None else iout
    return table(TEMP, vn + vdiff, vn, idd, iout)


def parabola(lin_err, slope=SLOPE):
    """V_diff with a known slope and a known deviation from its best-fit line, in C."""
    x = TEMP - MIDDLE
    return OFFSET + slope * x + lin_err * abs(slope) / PARABOLA_PEAK * x ** 2


def straight(first, last):
    return np.linspace(first, last, len(TEMP))


def write(case, lines, name="tempsweep.txt"):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    (folder / name).write_text("".join(lines))
    print(f"wrote {case}/{name}")


def main():
    # Fits with a known answer
    write("parabola", sweep(parabola(1.171875)))
    write("falling", sweep(parabola(1.171875, slope=-SLOPE)))
    write("inside", sweep(parabola(0.99)))
    write("past", sweep(parabola(1.01)))

    # Limits of the within figure
    write("within_inside", sweep(parabola(1.49)))
    write("within_past", sweep(parabola(1.51)))
    write("shallow", sweep(straight(-0.35, -0.35 + 0.99e-3 * 125)))
    write("weak", sweep(parabola(0.5), iout=reference_current(scale=0.99e-9 / (1 - 1500e-6 * 67))))

    # Flat and dead circuits
    write("flat", sweep(np.full(len(TEMP), OFFSET)))
    dead = np.full(len(TEMP), 1e-7)
    write("dead", table(TEMP, dead, dead, np.full(len(TEMP), 1e-12), 2e-12 + 1e-14 * (TEMP + 40)))

    # Worst deviation and current extremes at the cold end, then mirrored to the hot end
    x = TEMP - MIDDLE
    cold = OFFSET + SLOPE * x + 0.5e-6 * x ** 2 - 5e-9 * x ** 3
    idd = 150e-9 - 0.2e-9 * (TEMP + 40)
    iout = 12e-9 - 0.032e-9 * (TEMP + 40)
    write("cold", sweep(cold, idd=idd, iout=iout))
    write("hot", sweep(2 * OFFSET - cold[::-1], idd=idd[::-1], iout=iout[::-1]))

    # Least magnitude of V_diff
    write("negative", sweep(straight(-0.5, -0.1)))
    write("crossing", sweep(straight(-0.065, 0.055)))
    write("touching", sweep(straight(-0.06, 0.06)))
    write("margin", sweep(straight(0.049, 0.299)))

    # Error after a one-point trim, in C at each grid point, read through the published slope of 2.5 mV/C
    published = 2.5e-3
    trim_cold = np.array([1.2, 0.4, 0, 0, 0, 0, 0, 0, 0, 0.3, -0.8])
    write("trim_cold", sweep(-0.4 + published * ((TEMP - 27.0) + trim_cold)))
    write("trim_hot", sweep(-0.25 + published * ((TEMP - 27.0) - trim_cold[::-1])))
    write("trim_gain", sweep(-0.1 + 1.1 * published * (TEMP - 27.0)))
    trim_middle = np.zeros(len(TEMP))
    trim_middle[5:7] = [0.5, -0.5]
    write("trim_middle", sweep(-0.4 + published * ((TEMP - 27.0) + trim_middle)))

    # Bad input
    good = sweep(parabola(0.99))
    write("missing", [row_text([1.8, 0.5, 1.8, 0.8])], name="supply.txt")
    write("garbled", good[:4] + [good[4].replace("e-", "x-", 1)] + good[5:])
    write("nan", good[:6] + [good[6].replace(good[6].split()[3], "nan")] + good[7:])
    write("columns", [row_text(float(field) for field in line.split()[:6]) for line in good])
    coarse = np.linspace(-40.0, 85.0, 6)
    write("coarse", table(coarse, *(np.interp(coarse, TEMP, column) for column in (
        negative_input() + parabola(0.99), negative_input(), supply_current(), reference_current()))))
    write("backwards", good[:3] + [good[4], good[3]] + good[5:])
    disagree = [float(field) for field in good[7].split()]
    disagree[6] += 0.5
    write("disagree", good[:7] + [row_text(disagree)] + good[8:])


if __name__ == "__main__":
    main()
