import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rosense import dr, model, spectrum
from rosense.spice import SimulationError

SPECTRUM_BIN = 427       # 5003.9 Hz
SPECTRUM_DBFS = -30
LEVELS_DBFS = [-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, 0]
COMMAND = "make model"


def record(binary, parameter_file, workdir, values, level_dbfs):
    amplitude = dr.FULL_SCALE_V * 10 ** (level_dbfs / 20)
    folder = pathlib.Path(workdir) / f"level{level_dbfs:+d}"
    folder.mkdir(parents=True, exist_ok=True)
    # no tone; its bins are left out of the noise all the same
    return dr.measure(binary, parameter_file, folder, values, amplitude, SPECTRUM_BIN, 0.0, dr.TONE_BIN)


def main(arguments) -> int:
    if len(arguments) != 3:
        print("usage: python3 -m rosense.model_plots RUN_DIR WORK_DIR DOC_DIR", file=sys.stderr)
        return 2
    run, workdir, doc = (pathlib.Path(argument) for argument in arguments)
    workdir.mkdir(parents=True, exist_ok=True)
    parameter_file = run / "model_parameters.txt"
    try:
        values = model.read_parameters(parameter_file)
        binary = model.compile_model(workdir)
        # at most two model runs at a time
        with ThreadPoolExecutor(2) as pool:
            records = dict(zip(LEVELS_DBFS, pool.map(
                lambda level: record(binary, parameter_file, workdir, values, level), LEVELS_DBFS)))
        snr = {level: spectrum.dynamic_range(outputs, SPECTRUM_BIN, dr.TONE_BIN, 1, dr.OUTPUTS // 2).dr_db
               for level, outputs in records.items()}
    except (SimulationError, spectrum.SpectrumError, OSError) as failure:
        print(f"model_plots: {failure}", file=sys.stderr)
        return 1

    # SPECTRUM
    power = spectrum.powers(records[SPECTRUM_DBFS])
    frequency = np.arange(len(power)) * dr.OUTPUT_HZ / dr.OUTPUTS
    full_scale_power = dr.FULL_SCALE_V ** 2 / 2
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale_power), linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(f"model, 5 kHz at {SPECTRUM_DBFS} dBFS, {dr.OUTPUTS} sinc3 outputs, Hann", fontsize=9)
    axes.set_ylim(-160, 0)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, f"{COMMAND}, real-number model at {run.name}", fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "model_spectrum.png")

    # SNR AGAINST LEVEL
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(list(snr), list(snr.values()), marker="o")
    axes.set_xlabel("input level (dBFS, 50 mV peak)")
    axes.set_ylabel("SNR, 11.7 Hz to 24 kHz (dB)")
    axes.set_title("model, 5 kHz sine, noise and distortion in band", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, f"{COMMAND}, real-number model at {run.name}", fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "model_snr.png")

    for level, value in snr.items():
        print(f"snr_db at {level:+d} dBFS = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
