# ------------------------------------------------------------------------------
# demo.py    ones-density and int1 output of the hand-over run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

def read_cycles(path, length):
    """cycle, bit and x1 columns that the whole-run driver writes."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != 3 or len(data) < length:
        raise ValueError(f"{path}: not a whole hand-over run of {length} cycles")
    return data[:, 1].astype(bool), data[:, 2]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.demo")
    parser.add_argument("cycles_file")
    parser.add_argument("png")
    parser.add_argument("--reset", type=int, default=8, help="cycles of RSTI")
    parser.add_argument("--step", type=int, default=4, help="cycles of one search step in CAL")
    parser.add_argument("--settle", type=int, default=64, help="cycles from release to the window")
    parser.add_argument("--measured", type=int, default=512, help="cycles in the window")
    args = parser.parse_args(argv)
    release = args.reset + 8 * args.step
    start = release + args.settle
    try:
        bits, x1 = read_cycles(Path(args.cycles_file), start + args.measured)
    except ValueError as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    # the last two steps of CAL hold code 32 with the inputs shorted
    before = bits[release - 2 * args.step:release]
    after = bits[start:start + args.measured]
    print(f"ones-density in CAL, last {before.size} cycles:  {np.mean(before):.4f} (inputs shorted, ideal 0.5)")
    print(f"ones-density after hand-over, {after.size} cycles:  {np.mean(after):.4f} (-1/4 full scale, ideal 0.375)")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(bits.size)
    running = np.cumsum(bits[start:]) / np.arange(1, bits.size - start + 1)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, dpi=80)
    top.plot(cycles, x1 * 1e3, lw=0.8)
    top.set_ylabel("x1 (mV, diff.)")
    for edge, label in ((args.reset, "CAL"), (release, "release"), (start, "window")):
        for axis in (top, bottom):
            axis.axvline(edge, color="grey", lw=0.6, ls="--")
        top.text(edge + 3, top.get_ylim()[1] * 0.8, label, fontsize=7)
    bottom.plot(cycles[start:], running, lw=0.8)
    bottom.axhline(0.375, color="k", lw=0.6)
    bottom.set_ylim(0.3, 0.45)
    bottom.set_ylabel("running density")
    bottom.set_xlabel("clock cycle")
    figure.suptitle("hand-over run, schematic, tt", fontsize=9)
    figure.tight_layout()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
