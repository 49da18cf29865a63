"""ngspice runs through spicelib"""

import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from hyatherm import BuildError, kit

CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Run in the kit's compatibility mode, as sign-off does. Sign-off also sets ng_nomodcheck, which is left out
# here so that a size whose model parameters are out of range stops the run and is refused (DR-11).
NGspiceSimulator.set_compatibility_mode(None)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
_folder_lock = threading.Lock()
_folder_count = 0


def model_library(kit_name=kit.KIT):
    return kit.existing(kit.kit_folder(kit_name) / "libs.tech" / "combined" / "sky130.lib.spice", "model library")


def header(corner, temp, kit_name=kit.KIT, mismatch=False):
    """Models of a corner, with the kit's mismatch draws where asked, and the temperature."""
    if corner not in CORNERS:
        raise BuildError(f"unknown corner {corner}")
    section = f"{corner}_mm" if mismatch else corner
    return f".lib {model_library(kit_name)} {section}\n.temp {temp}\n"


def _new_folder(base):
    global _folder_count
    with _folder_lock:
        _folder_count += 1
        folder = Path(base) / f"run{os.getpid()}-{_folder_count:05d}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


class SimulationError(BuildError):
    pass


class Result:
    def __init__(self, folder, raw, log):
        self.folder = folder
        self.raw = raw
        self.log = log

    def trace(self, name):
        return self.raw.get_trace(name).get_wave(0)

    def value(self, name):
        return float(self.trace(name)[0])


def _prepare(deck, base, name, seed=None):
    if shutil.which("ngspice") is None:
        raise BuildError("ngspice is not on PATH")
    folder = _new_folder(base)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Seed the draws under the title line, because ngspice reads no rndseed from .spiceinit before the models
    if seed is not None:
        title, _, body = deck.partition("\n")
        deck = f"{title}\n.option seed={int(seed)}\n{body}"
    netlist = folder / f"{name}.cir"
    netlist.write_text(deck)
    return folder, netlist


def _check(netlist, log, returncode):
    bad = [line.strip() for line in log.splitlines()
           if "Fatal" in line or "could not find a valid modelname" in line or line.startswith("Error")]
    if returncode != 0 or bad:
        # Name a missing model bin first, because ngspice reports it after a generic line
        bad.sort(key=lambda line: "valid modelname" not in line)
        raise SimulationError(f"{netlist}: {bad[0] if bad else f'ngspice exit {returncode}'}")


def run(deck, base="build/sim", name="deck"):
    """Run one deck in a fresh folder; one thread a run."""
    folder, netlist = _prepare(deck, base, name)

    # Run in the folder so that .spiceinit is read
    returncode = NGspiceSimulator.run(netlist.name, cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    log_path = folder / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    _check(netlist, log, returncode)
    raw_path = folder / f"{name}.raw"
    if not raw_path.is_file() or raw_path.stat().st_size == 0:
        raise SimulationError(f"{netlist}: no raw file")
    return Result(folder, RawRead(str(raw_path), verbose=False), log)


def run_control(deck, base="build/sim", name="deck", seed=None):
    """Run a deck whose .control block writes its own files; return the run folder. A seed fixes the random draws."""
    folder, netlist = _prepare(deck, base, name, seed)
    done = subprocess.run(["ngspice", "-b", netlist.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    _check(netlist, log, done.returncode)
    return folder


def flat_probes(text):
    """Inner nets named as in a flat extracted netlist, where x1/n becomes x1_n: v(xdut.x1.n) to v(xdut.x1_n)."""
    return re.sub(r"v\((\w+)\.([\w.]+)\)", lambda match: f"v({match[1]}.{match[2].replace('.', '_')})", text)


def bench_deck(deck, netlist, corner="tt", temp=27, supply=1.8, mismatch=False, flat=False):
    """A sign-off bench deck made runnable alone: its title, the models, the supply and the netlist, then its body."""
    deck = kit.existing(deck, "bench deck")
    title, *body = deck.read_text().splitlines()
    netlist = kit.existing(netlist, "netlist").resolve()
    if flat:
        body = [flat_probes(line) for line in body]
    return "\n".join([title, header(corner, temp, mismatch=mismatch).rstrip(), f".param vdd={supply:g}",
                      f".include {netlist}", *body]) + "\n"


def printed(log, name):
    """The value that ngspice's print gave a vector, as 'name = value' in its output."""
    found = [line.split("=", 1)[1] for line in log.splitlines() if line.strip().startswith(f"{name} =")]
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {name} {len(found)} times, once expected")
    try:
        return float(found[0])
    except ValueError:
        raise SimulationError(f"ngspice printed {name} as {found[0].strip()}") from None


def run_many(decks, base="build/sim", workers=2):
    """Run decks in parallel, each in its own folder; results in the same order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_guarded, deck, base) for deck in decks]
        return [future.result() for future in futures]


def _guarded(deck, base):
    try:
        return run(deck, base)
    except SimulationError as error:
        return error
