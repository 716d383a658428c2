import os
import re
import shutil
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+at\s*=\s*\S+)?\s*$")


class SpiceError(RuntimeError):
    pass


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; the kit's models cannot be found")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech/combined" / relative
    if not path.is_file():
        raise SpiceError(f"kit file not found: {path}")
    return path


def model_library():
    return kit_file("sky130.lib.spice")


def corner_header(process, temp, vdd):
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner '{process}'")
    return f".lib {model_library()} {process}\n.temp {float(temp):g}\n.param vdd={float(vdd):g}\n"


def strip_models(deck):
    """Drop a deck's own .lib lines, as the sign-off run does, so a header can set the corner."""
    return "\n".join(line for line in deck.splitlines() if not line.lstrip().lower().startswith(".lib"))


def at_corner(deck, process, temp, vdd):
    """The deck without its own models, with the corner's models, temperature and supply after its title."""
    lines = strip_models(deck).splitlines()
    return "\n".join(lines[:1] + corner_header(process, temp, vdd).splitlines() + lines[1:])


def run_deck(deck, folder, timeout=600):
    """Run one deck in batch mode, single-threaded, in its own folder; return the output."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's ngspice set-up (ngbehavior=hsa) picks the model bin of a device of nf fingers by its finger
    # width; without it ngspice bins by the total width, and an nfet_01v8 8/8 of two fingers reads 4.5 % high
    (folder / ".spiceinit").write_text(kit_file("spinit").read_text())
    path = folder / "run.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice did not finish within {timeout} s: {path}") from error
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode}: {path}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " failed!" in lowered or "simulation(s) aborted" in lowered:
            raise SpiceError(f"ngspice reported '{line.strip()}' in {path}")
    return output


def figures(output):
    """Every 'name = number' line, each name with its values in order of printing."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found.setdefault(match.group(1), []).append(value)
    return found
