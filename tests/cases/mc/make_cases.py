"""Inputs of the Monte Carlo summary tests"""

import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TEMP = np.linspace(-40.0, 85.0, 11)

# Published line of tests/cases/transfer/published.spice
V0 = -0.4
SLOPE = 2.5e-3

# On this grid a parabola c*(T - 22.5 C)^2 leaves its best-fit line by 2343.75*c at both ends
PARABOLA_PEAK = 2343.75


def row_text(values):
    return "".join(f"{value: .10e} " for value in values) + "\n"


def sweep(error):
    """wrdata columns of a working block whose reading is off by error, in C at each grid point."""
    vdiff = V0 + SLOPE * (TEMP - 27.0 + error)
    vn = 0.62 - 0.9e-3 * (TEMP - 27.0)
    idd = 120e-9 * (1.0 + 0.004 * (TEMP - 27.0))
    iout = 10e-9 * (1.0 + 1500e-6 * (TEMP - 27.0))
    rows = np.column_stack([TEMP, vn + vdiff, TEMP, vn, TEMP, idd, TEMP, iout])
    return "".join(row_text(row) for row in rows)


def parabola(lin_err):
    return lin_err / PARABOLA_PEAK * (TEMP - 22.5) ** 2


def cold_end(error):
    """An error at -40 C alone, so trim_err equals it."""
    errors = np.zeros(len(TEMP))
    errors[0] = error
    return errors


def write_run(case, samples, corner="tt"):
    """A signoff output folder holding one sample folder per error curve."""
    bench = HERE / case / "spec" / "tempsweep"
    bench.mkdir(parents=True, exist_ok=True)
    for number, error in enumerate(samples, 1):
        folder = bench / f"{corner}_sample_{number}"
        folder.mkdir(exist_ok=True)
        (folder / "tempsweep.txt").write_text(sweep(error))
        (folder / "run.sp").write_text(f"* run at {corner}\n.option seed={number} \n.temp 27\n")
    print(f"wrote {case}, {len(samples)} samples at {corner}")


def main():
    for folder in HERE.iterdir():
        if folder.is_dir():
            shutil.rmtree(folder)

    # Each bound of the summary, inside and just past
    write_run("limits", [parabola(0.99), parabola(1.01), cold_end(0.99), cold_end(1.01), parabola(1.51),
                         np.full(len(TEMP), 20.0)])

    # Worst sample first, then last
    write_run("first", [cold_end(1.3), cold_end(0.4)])
    write_run("last", [cold_end(0.4), cold_end(1.3)])

    # Two corners, the worse at the second
    write_run("corners", [cold_end(0.2), cold_end(0.3)])
    write_run("corners", [cold_end(0.5), cold_end(0.7)], corner="ss")

    # Bad runs
    write_run("short", [cold_end(0.2), cold_end(0.3)])
    shutil.rmtree(HERE / "short" / "spec" / "tempsweep" / "tt_sample_2")
    write_run("garbled", [cold_end(0.2), cold_end(0.3)])
    sample = HERE / "garbled" / "spec" / "tempsweep" / "tt_sample_2" / "tempsweep.txt"
    sample.write_text(sample.read_text().replace("e-", "x-", 1))
    write_run("unseeded", [cold_end(0.2), cold_end(0.3)])
    (HERE / "unseeded" / "spec" / "tempsweep" / "tt_sample_1" / "run.sp").unlink()
    (HERE / "empty" / "spec").mkdir(parents=True)
    (HERE / "empty" / "spec" / "README").write_text("a run of another bench\n")
    print("wrote short, garbled, unseeded and empty")


if __name__ == "__main__":
    main()
