"""Inputs of the mirror bench tests"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
INPUTS = (10e-9, 100e-9, 1e-6, 10e-6)
RATIO = 4.0


def rows(errors):
    """mirror_op.txt rows, scale then I_in, I_out and M, with I_out off M I_in by the given % at each point."""
    return [f" 1.8000000000e+00 {current: .10e} {RATIO * current * (1 + error / 100): .10e} {RATIO: .10e} \n"
            for current, error in zip(INPUTS, errors)]


def write(case, lines, name="mirror_op.txt"):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    (folder / name).write_text("".join(lines))
    print(f"wrote {case}/{name}")


def main():
    # Worst point just inside and just past 1 %, at either end of the sweep
    write("inside", rows([0.99, 0.2, -0.1, 0.0]))
    write("past", rows([0.2, 0.0, 0.1, -1.01]))
    write("past_first", rows([-1.01, 0.0, 0.1, 0.2]))
    write("dead", rows([-100.0, -100.0, -100.0, -100.0]))

    # Bad input
    good = rows([0.1, 0.1, 0.1, 0.1])
    write("missing", good, name="mirror_dc.txt")
    write("garbled", good[:2] + [good[2].replace("e-", "e-x", 1)] + good[3:])
    write("nan", good[:1] + [good[1].replace(good[1].split()[2], "nan")] + good[2:])
    write("columns", [" ".join(line.split()[:3]) + "\n" for line in good])
    write("zero_input", [good[0].replace(good[0].split()[1], "0.0", 1)] + good[1:])
    write("empty", [])


if __name__ == "__main__":
    main()
