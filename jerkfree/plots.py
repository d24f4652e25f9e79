# ------------------------------------------------------------------------------
# plots.py    datasheet curves from a model bench run
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from jerkfree import calibration, model, modelrun, noise

FULL_SCALE_V   = 0.5
FULL_SCALE_V2  = FULL_SCALE_V ** 2 / 2
LEVELS_DBFS    = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -14, -10, -8, -6, -4, -3, -2, -1, -0.5, 0)
TPER           = 1953.1e-9
TOFF           = 20e-9
PHASE2_START   = 5 * TPER + TPER / 2 + 9e-9 - TOFF
PHASE2_END     = 6 * TPER - 18e-9 - TOFF


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------

def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no parameter file")
    try:
        return model.checked(json.loads(path.read_text()))
    except (json.JSONDecodeError, model.ModelError) as error:
        raise PlotError(f"{path}: {error}") from None


def read_model_spectrum(path):
    try:
        frequency, (power,) = modelrun.read_columns(path, 1)
    except modelrun.BenchError as error:
        raise PlotError(f"{path}: {error}") from None
    if frequency.size < 1024 or np.any(power < 0):
        raise PlotError(f"{path}: not a power spectrum")
    return frequency, power


def dbfs(power):
    """Power a bin against a full-scale sine of the ±0.5 V output."""
    return 10 * np.log10(np.maximum(power, 1e-30) / FULL_SCALE_V2)


# ------------------------------------------------------------------------------
# model sweeps
# ------------------------------------------------------------------------------

def sndr_at(parameters, level_dbfs, code=calibration.MID_CODE, seed=model.SEED):
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    modulator = model.Modulator(parameters, seed=seed)
    modulator.code = code
    tone = model.coherent_bin(modelrun.TONE_HZ, modelrun.RECORD)
    bits, _, _ = modulator.run(model.sine(amplitude, tone, modelrun.RECORD, modelrun.LEAD))
    output = model.bits_to_volts(bits[modelrun.LEAD:], parameters["reference_v"])
    return model.sndr_db(output, tone)


def calibration_trace(parameters, offset_mv):
    """Steps of the search on the model in CAL with a given front-end offset."""
    parameters = dict(parameters, offset_mv=offset_mv)
    code, trace = calibration.search(modelrun.ones_counter(model.checked(parameters)))
    residual = calibration.trim_mv(code, parameters["trim_weights_mv"]) - offset_mv
    return code, trace, residual


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    fig, axes = pyplot.subplots(rows, 1, figsize=(6.4, 2.4 + 1.6 * rows), squeeze=False)
    return pyplot, fig, axes[:, 0]


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    pyplot.close(fig)


def plot_spectrum(spectrum_path, out, label):
    frequency, power = read_model_spectrum(spectrum_path)
    pyplot, fig, (axis,) = figure()
    axis.semilogx(frequency[1:], dbfs(power[1:]), linewidth=0.6)
    axis.axvline(model.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power a bin (dBFS)")
    axis.set_title(f"output spectrum at -6 dBFS, {label}", fontsize=9)
    axis.set_ylim(-180, 5)
    axis.grid(True, which="both", linewidth=0.3)
    save(pyplot, fig, out)


def plot_levels(parameters, out, label):
    levels = np.array(LEVELS_DBFS, dtype=float)
    sndr = np.array([sndr_at(parameters, level) for level in levels])
    pyplot, fig, (axis,) = figure()
    axis.plot(levels, sndr, marker="o", markersize=3)
    axis.axhline(80, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 2 kHz (dB)")
    axis.set_title(f"SNDR against input level, {label}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    save(pyplot, fig, out)
    return dict(zip(levels.tolist(), sndr.tolist()))


def plot_noise(folder, out, label):
    pyplot, fig, (axis,) = figure()
    for case in ("code32", "fulltrim"):
        try:
            frequency, density = noise.read_spectrum(Path(folder) / f"noise_{case}.txt")
        except noise.NoiseError as error:
            raise PlotError(str(error)) from None
        axis.loglog(frequency, np.sqrt(density) * 1e9, label=case, linewidth=0.8)
    axis.axvline(model.BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred (nV/√Hz)")
    axis.set_title(f"noise estimate of int1 in phase 2 (.noise, charge over Cs1), {label}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    save(pyplot, fig, out)


def plot_settling(wave_path, out, label):
    try:
        time, (vx,) = modelrun.read_columns(wave_path, 1)
    except modelrun.BenchError as error:
        raise PlotError(str(error)) from None
    final_time = PHASE2_END + 3e-6
    if time[-1] < final_time or time[0] > PHASE2_START:
        raise PlotError(f"{wave_path}: the waveform does not cover the last phase 2 and its final value")
    start, end, final = (float(np.interp(moment, time, vx)) for moment in (PHASE2_START, PHASE2_END, final_time))
    window = (time >= PHASE2_START) & (time <= PHASE2_END)
    error_pct = 100 * np.abs(vx[window] - final) / abs(final - start)
    pyplot, fig, (upper, lower) = figure(2)
    shown = (time >= PHASE2_START - 200e-9) & (time <= PHASE2_END + 100e-9)
    upper.plot((time[shown] - PHASE2_START) * 1e9, vx[shown], linewidth=0.8)
    upper.set_ylabel("x1 (V, differential)")
    upper.set_title(f"int1 largest step in phase 2, {label}", fontsize=9)
    lower.semilogy((time[window] - PHASE2_START) * 1e9, np.maximum(error_pct, 1e-5), linewidth=0.8)
    lower.axhline(0.1, color="grey", linestyle="--", linewidth=0.8)
    lower.set_xlabel("time from the start of phase 2 (ns)")
    lower.set_ylabel("error (%)")
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    save(pyplot, fig, out)
    return 100 * abs(end - final) / abs(final - start)


def plot_calibration(parameters, out, offset_mv, label):
    code, trace, residual = calibration_trace(parameters, offset_mv)
    steps = np.arange(1, len(trace) + 1)
    pyplot, fig, (upper, lower) = figure(2)
    upper.step(steps, [step.code for step in trace], where="mid", label="trial")
    upper.axhline(code, color="grey", linestyle="--", linewidth=0.8, label=f"final {code}")
    upper.set_ylabel("trim code")
    upper.legend(fontsize=8)
    upper.set_title(f"calibration of a {offset_mv:+.2f} mV offset, residual {residual:+.3f} mV, {label}", fontsize=9)
    colours = ["tab:green" if step.kept else "tab:red" for step in trace]
    lower.bar(steps, [step.ones - calibration.COUNT_CYCLES // 2 for step in trace], color=colours)
    lower.axhline(calibration.MARGIN, color="grey", linestyle="--", linewidth=0.8)
    lower.set_yscale("symlog", linthresh=10)
    lower.set_xlabel("search step (bit 5 to bit 0)")
    lower.set_ylabel("N1 - 8192")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    save(pyplot, fig, out)
    return code, residual


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.plots")
    parser.add_argument("folder", help="run folder of the model bench at one corner")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="run and corner named in each title")
    parser.add_argument("--offset-mv", type=float, default=5.3, help="front-end offset of the calibration trace")
    args = parser.parse_args(argv)
    try:
        folder, out = Path(args.folder), Path(args.out)
        if not folder.is_dir():
            raise PlotError(f"{folder}: no run folder")
        out.mkdir(parents=True, exist_ok=True)
        parameters = read_parameters(folder / "model_parameters_code32.json")
        plot_spectrum(folder / "model_spectrum_fulltrim.txt", out / "spectrum.png", f"full trim, {args.label}")
        levels = plot_levels(parameters, out / "sndr_levels.png", f"code 32, {args.label}")
        plot_noise(folder, out / "noise.png", args.label)
        error = plot_settling(folder / "settle_wave.txt", out / "settling.png", args.label)
        code, residual = plot_calibration(parameters, out / "calibration.png", args.offset_mv, args.label)
        print(f"settling_error_pct = {error:.5f}")
        print(f"calibration_code = {code}")
        print(f"calibration_residual_mv = {residual:.4f}")
        for level, value in levels.items():
            print(f"sndr_at {level:+g} dBFS = {value:.2f}")
    except (PlotError, modelrun.BenchError, model.ModelError, calibration.CalibrationError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
