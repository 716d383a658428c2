import argparse
import sys
import time

import numpy as np

from roctane import target as targets
from roctane.loop import plan, spectrum
from roctane.loop.simulate import simulate

LEVELS = 20
SEEDS = (1, 2, 3, 4)


def rate(topology, loop, points, tone):
    amplitudes = loop.vref_v * 10 ** (np.linspace(-20, -1, LEVELS) / 20)
    begin = time.process_time()
    simulate(topology, loop, amplitudes, SEEDS, points, tone)
    spent = time.process_time() - begin
    return LEVELS * len(SEEDS) * points / spent


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report samples per second per core of the proving loop for a "
                                     f"batch of {LEVELS * len(SEEDS)} lanes; CPU time of this one process.")
    parser.add_argument("target", nargs="?", default="design/sdm2/target.toml")
    parser.add_argument("--points", type=int, default=2 ** 16)
    args = parser.parse_args(argv)
    target = targets.load(args.target)
    topology = plan.topology_of(target)
    tone = spectrum.coherent_frequency(target.fs_hz, args.points, target.bandwidth_hz / 5)
    print(f"{target.name}: {topology.name}, {LEVELS * len(SEEDS)} lanes, {args.points} samples each")
    for label, loop in (("ideal", plan.ideal_loop(target, topology)),
                        ("every planned error on", plan.planned_loop(target, topology))):
        print(f"  {label}: {rate(topology, loop, args.points, tone) / 1e6:.2f} million samples per second per core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
