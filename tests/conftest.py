import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LVS_FORM = "set top_subckt 1; set lvs_netlist 1; "


def xschem_netlist(folder, name, drawing, tcl=""):
    """The netlist that xschem writes from a drawing into folder, with a HOME of its own."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH, so the schematics cannot be netlisted")
    folder = Path(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "--tcl", tcl + "set undo_type memory",
               "-o", str(folder), "-N", name, drawing]
    run = subprocess.run(command, cwd=ROOT, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True,
                         timeout=120)
    path = folder / name
    if run.returncode or not path.is_file() or not path.stat().st_size:
        pytest.fail(f"xschem did not write {name} from {drawing} (exit {run.returncode}):\n{run.stdout}\n{run.stderr}")
    return path
