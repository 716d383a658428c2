import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path


def timed(command, cores=None):
    """Wall time of one command, pinned to the first cores when taskset is there."""
    if cores and shutil.which("taskset"):
        command = ["taskset", "-c", ",".join(str(core) for core in range(cores))] + command
    start = time.perf_counter()
    done = subprocess.run(command, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    if done.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return elapsed, done.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time step three: `roctane size` from the target to the sizes "
                                     "on one core, and a full sweep of the gm/ID tables on the machine's cores, "
                                     "both in a scratch folder.")
    parser.add_argument("--target", default="design/sdm2/target.toml")
    parser.add_argument("--luts", default="build/luts", help="the full tables that the sizing reads")
    parser.add_argument("--skip-sweep", action="store_true")
    args = parser.parse_args(argv)
    cores = os.cpu_count() or 1
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch) / "design" / Path(args.target).parent.name
        folder.mkdir(parents=True)
        shutil.copy(args.target, folder / "target.toml")
        sizing, code = timed([sys.executable, "-m", "roctane.cli", "size", str(folder / "target.toml"), "--jobs", "1",
                              "--luts", str(Path(args.luts).resolve()), "--work", str(Path(scratch) / "size")],
                             cores=1)
        print(f"roctane size {args.target}, steps one to three, one core: {sizing:.0f} s (exit {code})")
        if not args.skip_sweep:
            sweep, _ = timed([sys.executable, "-m", "roctane.cli", "lut", "--out", str(Path(scratch) / "luts"),
                              "--jobs", str(cores)])
            print(f"roctane lut, every table, {cores} cores: {sweep:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
