# ------------------------------------------------------------------------------
# comparator.py    comparator threshold and hysteresis on a slow ramp
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from jerkfree.modelrun import BenchError, decisions, read_columns, threshold

WAVEFORM = "comparator_ramp.txt"
RAMP_DECISIONS = 128


def ramp_figures(path, vdd, count=RAMP_DECISIONS):
    """Threshold, signed hysteresis and misses of the last count decisions of the record, in mV."""
    times, (clock, output, sensed) = read_columns(path, 3)
    inputs, bits = decisions(times, clock, output, sensed, vdd)
    if inputs.size < count:
        raise BenchError(f"{inputs.size} decisions in the record, the ramp needs {count}")
    inputs, bits = inputs[-count:], bits[-count:]
    offset, hysteresis, misses = threshold(inputs, bits)
    return {
        "threshold_mv": offset * 1e3,
        "hysteresis_mv": hysteresis * 1e3,
        "ramp_step_mv": float(np.median(np.abs(np.diff(inputs)))) * 1e3,
        "ramp_misses": misses,
        "ramp_decisions": count,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.comparator")
    parser.add_argument("--waveform", default=WAVEFORM, help="wrdata file of PHC, D and yp - yn in the run folder")
    parser.add_argument("--decisions", type=int, default=RAMP_DECISIONS, help="decisions at the end of the record that hold the ramp")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        figures = ramp_figures(Path(os.environ["SIGNOFF_DIR"]) / args.waveform, float(os.environ["SIGNOFF_VDD"]),
                               args.decisions)
    except (BenchError, OSError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
