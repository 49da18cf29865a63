"""Inputs of the optimiser tests"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TEMP = np.linspace(-40.0, 85.0, 11)

# Ten probes of the optimiser's deck: vp, vn, idd, iout, midn, rail, midp, xp, xn, rg
SLOPE = 2.5e-3


def probes(temp):
    vn = 0.70 - 0.9e-3 * (temp - 27.0)
    vp = vn - 0.40 + SLOPE * (temp - 27.0)
    idd = 130e-9 + 0.2e-9 * (temp - 27.0)
    iout = 12e-9 * (1.0 + 1500e-6 * (temp - 27.0))
    rail = np.full_like(temp, 1.30)
    return [vp, vn, idd, iout, np.full_like(temp, 0.30), rail, rail - 0.20, np.full_like(temp, 0.35),
            np.full_like(temp, 1.10), np.full_like(temp, 0.60)]


def text(temp, columns):
    rows = np.column_stack([value for column in columns for value in (temp, column)])
    return "".join("".join(f"{value: .10e} " for value in row) + "\n" for row in rows)


def write(case, body):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    (folder / "supply0.txt").write_text(body)
    print(f"wrote {folder.relative_to(HERE)}/supply0.txt")


def main():
    good = text(TEMP, probes(TEMP))
    write("good", good)
    write("garbled", good.replace("e-07", "e-0x", 1))
    write("columns", text(TEMP, probes(TEMP)[:9]))
    write("coarse", text(np.linspace(-40.0, 85.0, 6), probes(np.linspace(-40.0, 85.0, 6))))
    (HERE / "missing").mkdir(exist_ok=True)
    (HERE / "missing" / ".keep").write_text("")
    print("wrote missing/ with no supply0.txt")


if __name__ == "__main__":
    main()
