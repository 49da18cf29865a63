"""Monte Carlo accuracy summary"""

import argparse
import csv
import datetime
import re
import sys
from pathlib import Path

import numpy as np

from hyatherm import BuildError
from hyatherm.benches import tempsweep
from hyatherm.benches.settle import TRANSFER, BenchDataError
from hyatherm.benches.transfer import commit_id

COMMAND = "python3 -m hyatherm.benches.mc"
SAMPLE_FOLDER = re.compile(r"(tt|ss|ff|sf|fs)_sample_(\d+)")
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.MULTILINE)

# Bounds of the summary: the paper's figure and the project's trim goal
PAPER = 1.0
TRIM_GOAL = 1.0

COLUMNS = ("corner", "sample", "seed", "slope", "lin_err", "within", "tf_err", "trim_err", "vdiff_min")


def log(message):
    print(f"mc: {message}", flush=True)


def sample_folders(run):
    """Sample folders of the tempsweep bench in a signoff output folder, by corner and sample number."""
    bench = Path(run) / "spec" / "tempsweep"
    if not bench.is_dir():
        raise BenchDataError(f"{bench}: missing, so the run holds no tempsweep samples")
    found = []
    for folder in bench.iterdir():
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if match:
            found.append((match[1], int(match[2]), folder))
    if not found:
        raise BenchDataError(f"{bench}: no sample folders")
    return sorted(found, key=lambda item: (tempsweep_corner_order(item[0]), item[1]))


def tempsweep_corner_order(corner):
    return ("tt", "ss", "ff", "sf", "fs").index(corner)


def seed_of(folder):
    """The seed that the sample's deck gave ngspice."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise BenchDataError(f"{deck}: missing, so the sample's seed is unknown")
    seeds = SEED_LINE.findall(deck.read_text(errors="replace"))
    if len(seeds) != 1:
        raise BenchDataError(f"{deck}: {len(seeds)} seed lines, one expected")
    return int(seeds[0])


def read_samples(run, samples, transfer=TRANSFER):
    """Figures of every sample, checked against the count that was asked for at each corner."""
    rows = []
    for corner, number, folder in sample_folders(run):
        result = tempsweep.figures(folder, transfer)
        rows.append({"corner": corner, "sample": number, "seed": seed_of(folder),
                     **{name: result[name] for name in COLUMNS[3:]}})

    # Refuse a run with a sample missing or one too many
    for corner in sorted({row["corner"] for row in rows}, key=tempsweep_corner_order):
        numbers = sorted(row["sample"] for row in rows if row["corner"] == corner)
        if numbers != list(range(1, samples + 1)):
            raise BenchDataError(f"{run}: {len(numbers)} samples at {corner}, 1 to {samples} expected")
    return rows


def summary(rows):
    """Accuracy figures of each corner's samples."""
    table = []
    for corner in sorted({row["corner"] for row in rows}, key=tempsweep_corner_order):
        chosen = [row for row in rows if row["corner"] == corner]
        lin_err = np.array([row["lin_err"] for row in chosen])
        tf_err = np.array([row["tf_err"] for row in chosen])
        trim_err = np.array([row["trim_err"] for row in chosen])
        slope = np.array([row["slope"] for row in chosen])
        table.append({
            "corner": corner,
            "samples": len(chosen),
            "within": float(np.mean([row["within"] for row in chosen])),
            "paper": float(np.mean(lin_err <= PAPER)),
            "lin_err_max": float(lin_err.max()),
            "tf_err_mean": float(tf_err.mean()),
            "tf_err_max": float(tf_err.max()),
            "trim_err_mean": float(trim_err.mean()),
            "trim_err_max": float(trim_err.max()),
            "trim_goal": float(np.mean(trim_err <= TRIM_GOAL)),
            "slope_min": float(slope.min()),
            "slope_max": float(slope.max()),
        })
    return table


def summary_text(table):
    lines = ["| corner | samples | mc_yield (within 1.5 C of own line) | within 1 C of own line | lin_err max (C) "
             "| untrimmed mean / max (C) | one-point trim mean / max (C) | trim within 1 C | slope (mV/C) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in table:
        lines.append(
            f"| {row['corner']} | {row['samples']} | {100 * row['within']:.1f} % | {100 * row['paper']:.1f} % "
            f"| {row['lin_err_max']:.3f} | {row['tf_err_mean']:.2f} / {row['tf_err_max']:.2f} "
            f"| {row['trim_err_mean']:.3f} / {row['trim_err_max']:.3f} | {100 * row['trim_goal']:.1f} % "
            f"| {row['slope_min']:.3f} to {row['slope_max']:.3f} |")
    return "\n".join(lines) + "\n"


def write_csv(rows, path, header):
    """Per-sample figures, for the datasheet's histogram."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{row[name]:.6g}" if isinstance(row[name], float) else row[name])
                             for name in COLUMNS})


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Summarise the tempsweep samples of a signoff run")
    parser.add_argument("run", help="signoff output folder of the run (its --out)")
    parser.add_argument("--samples", type=int, required=True, help="samples asked for at each corner")
    parser.add_argument("--csv", help="write every sample's figures here")
    parser.add_argument("--command", default="", help="command that made the run, for the CSV's header")
    parser.add_argument("--seconds", type=int, help="time the run took, for the CSV's header")
    parser.add_argument("--commit", help="commit that the run started from (default: the current one)")
    parser.add_argument("--transfer", default=str(TRANSFER), help="published transfer function")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        log(f"reading {args.run}")
        rows = read_samples(args.run, args.samples, args.transfer)
        seeds = sorted({row["seed"] for row in rows})
        log(f"{len(rows)} samples, seeds {seeds[0]} to {seeds[-1]}")
        text = summary_text(summary(rows))
        print(text, end="")

        # Name the run in the CSV's first lines
        if args.csv:
            took = f", {args.seconds} s" if args.seconds is not None else ""
            header = [f"Generated by {COMMAND} {args.run} --samples {args.samples}, do not edit",
                      f"Run {args.command or 'not named'} at commit {args.commit or commit_id()} on "
                      f"{datetime.date.today().isoformat()}{took}",
                      f"Seeds {seeds[0]} to {seeds[-1]}, transfer function {args.transfer}"]
            write_csv(rows, args.csv, header)
            log(f"wrote {args.csv}")
    except (BenchDataError, BuildError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
