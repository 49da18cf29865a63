"""Inputs of the start-up settling tests"""

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent
ON_CURRENT = 1e-8
ON_VDIFF = -0.35
SLOPE = 0.0025

# Rows of the deck case taken from a run: the first ones whole, then one in every STRIDE
DECK_HEAD = 40
DECK_STRIDE = 50


def row(time, current, vdiff):
    # Write the scale before each vector, as wrdata does
    return f" {time:.10e}  {current:.10e}  {time:.10e}  {vdiff:.10e} \n"


def run(points):
    """Rows from (time, current, V_diff less its ON value)."""
    return "".join(row(time, current, ON_VDIFF + offset) for time, current, offset in points)


def settled(points):
    """Rows from (time, current) with V_diff at 0 V at the start and at its ON value after it."""
    return "".join(row(time, current, 0.0 if time == 0.0 else ON_VDIFF) for time, current in points)


def on_point(current=ON_CURRENT, vdiff=ON_VDIFF):
    return row(0.0, current, vdiff)


def write(case, **files):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    for name, text in files.items():
        (folder / f"startup_{name}.txt").write_text(text)
    print(f"wrote {case}: {', '.join(files)}")


def current_cases():
    ramp_inside = [(0.0, 0.0), (1e-3, 5e-9), (2e-3, 1.0099e-8), (5e-3, 1e-8), (1e-2, 1e-8)]
    held_inside = [(0.0, 0.0), (1e-3, 9e-9), (2e-3, 1e-8), (5e-3, 1e-8), (1e-2, 1e-8)]
    on = on_point()

    # Settling error either side of 1 %
    write("inside", on=on, ramp=settled(ramp_inside), held=settled(held_inside))
    write("past", on=on, ramp=settled([(0.0, 0.0), (1e-3, 5e-9), (2e-3, 1e-8), (5e-3, 1e-8), (1e-2, 1e-8)]),
          held=settled([(0.0, 0.0), (1e-3, 9e-9), (2e-3, 1e-8), (5e-3, 9.899e-9), (1e-2, 1e-8)]))

    # Dead reference, with V_diff sitting at its ON value throughout
    dead = settled([(0.0, 0.0), (2e-3, 9e-13), (1e-2, 9e-13)])
    write("dead", on=on_point(9e-13), ramp=dead, held=dead)

    # One run late, in either order
    late = settled([(0.0, 0.0), (2e-3, 1e-12), (3e-3, 1e-8), (1e-2, 1e-8)])
    prompt = settled([(0.0, 0.0), (2e-3, 1e-8), (3e-3, 1e-8), (1e-2, 1e-8)])
    write("late", on=on, ramp=late, held=prompt)
    write("swapped", on=on, ramp=prompt, held=late)

    # One run ending 0.5 % low, in either order
    steady = settled([(0.0, 0.0), (2e-3, 1e-8), (1e-2, 1e-8)])
    low = settled([(0.0, 0.0), (2e-3, 1e-8), (1e-2, 0.995e-8)])
    write("final_ramp_low", on=on, ramp=low, held=steady)
    write("final_held_low", on=on, ramp=steady, held=low)

    # Bad data
    write("missing", on=on)
    write("missing_held", on=on, ramp=settled(ramp_inside))
    truncated = settled(held_inside[:3]) + " 5.0000000000e-03 \n"
    write("garbled", on=on, ramp=settled(ramp_inside), held=truncated)
    nan = settled([(0.0, 0.0), (2e-3, 1e-8), (5e-3, float("nan")), (1e-2, 1e-8)])
    write("nan", on=on, ramp=settled(ramp_inside), held=nan)
    write("backwards", on=on, ramp=settled(ramp_inside),
          held=settled([(0.0, 0.0), (2e-3, 1e-8), (5e-3, 1e-8), (4e-3, 1e-8), (1e-2, 1e-8)]))
    write("short", on=on, ramp=settled(ramp_inside), held=settled([(0.0, 0.0), (1e-3, 9e-9), (1.5e-3, 1e-8)]))


def vdiff_cases():
    on = on_point()

    # Hand case: the largest deviations are 0.15 mV (ramp) and 0.12 mV (held), both from 2 ms on
    write("hand", on=on,
          ramp=run([(0.0, 0.0, 0.35), (1e-3, 5e-9, 12e-3), (2e-3, 1e-8, 0.15e-3), (5e-3, 1e-8, -0.05e-3),
                    (1e-2, 1e-8, 0.0)]),
          held=run([(0.0, 0.0, 0.35), (1e-3, 9e-9, -8e-3), (2e-3, 1e-8, -0.1e-3), (6e-3, 1e-8, -0.12e-3),
                    (1e-2, 1e-8, 0.02e-3)]))

    # Either side of 0.1 C, which is 0.25 mV at the slope of transfer.spice
    small = run([(0.0, 0.0, 0.35), (2e-3, 1e-8, 0.05e-3), (1e-2, 1e-8, 0.0)])
    write("vdiff_inside", on=on, ramp=run([(0.0, 0.0, 0.35), (2e-3, 1e-8, 0.1e-3), (5e-3, 1e-8, -0.2475e-3),
                                           (1e-2, 1e-8, 0.0)]), held=small)
    write("vdiff_past", on=on, ramp=small, held=run([(0.0, 0.0, 0.35), (2e-3, 1e-8, 0.1e-3),
                                                     (9e-3, 1e-8, 0.2525e-3), (1e-2, 1e-8, 0.0)]))

    # One run worse, in either order
    worse = run([(0.0, 0.0, 0.35), (2e-3, 1e-8, 0.2e-3), (1e-2, 1e-8, 0.0)])
    better = run([(0.0, 0.0, 0.35), (2e-3, 1e-8, -0.1e-3), (1e-2, 1e-8, 0.0)])
    write("vdiff_ramp_worse", on=on, ramp=worse, held=better)
    write("vdiff_held_worse", on=on, ramp=better, held=worse)

    # Bad data in the V_diff columns
    start, end = row(0.0, 0.0, 0.0), row(1e-2, 1e-8, ON_VDIFF)
    middle = row(2e-3, 1e-8, ON_VDIFF - 0.1e-3)
    write("columns", on=on, ramp="".join(" ".join(line.split()[:2]) + "\n" for line in (start, middle, end)),
          held=better)
    write("garbled_vdiff", on=on, ramp=worse, held=start + middle.replace("e-01", "x-01") + end)
    write("nan_vdiff", on=on, ramp=worse, held=start + row(2e-3, 1e-8, float("nan")) + end)
    skewed = f" {2e-3:.10e}  {1e-8:.10e}  {2.001e-3:.10e}  {ON_VDIFF:.10e} \n"
    write("disagree", on=on, ramp=worse, held=start + skewed + end)


def transfer():
    (HERE / "transfer.spice").write_text("* Generated by tests/cases/settle/make_cases.py, do not edit\n"
                                         f".param tf_v0 = {ON_VDIFF}\n.param tf_s = {SLOPE}\n")
    print("wrote transfer.spice")


def deck_case(folder):
    """Copy a run's files to the deck case, keeping the first rows and one in every DECK_STRIDE after them."""
    for name in ("on", "ramp", "held"):
        lines = (Path(folder) / f"startup_{name}.txt").read_text().splitlines(keepends=True)
        kept = lines[:DECK_HEAD] + lines[DECK_HEAD::DECK_STRIDE]
        if kept[-1] != lines[-1]:
            kept.append(lines[-1])
        write("deck", **{name: "".join(kept)})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", metavar="FOLDER", help="copy the deck case from this run folder instead")
    arguments = parser.parse_args()
    if arguments.deck:
        deck_case(arguments.deck)
        return
    current_cases()
    vdiff_cases()
    transfer()


if __name__ == "__main__":
    main()
