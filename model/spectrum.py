import sys
from pathlib import Path

import numpy as np

from measure.raw import RawError, read
from measure.waveform import MeasureError

from .record import commit, run_constants

STEP_S = 0.05e-9
LENGTH_S = 20e-6          # zero-padded record, 50 kHz bins
TOP_HZ = 100e6
HARMONICS = (5e6, 15e6, 25e6)
DEPTH_DB = 40             # band compared in full, below the transistors' peak


def spectrum(data):
    """Frequencies and magnitude in dB (V/Hz, 0 dB = 1 V/Hz) of the differential output less
    its value at the start, over one burst padded with that rest value."""
    try:
        time = data["time"]
        differential = data["v(outa)"] - data["v(outb)"]
    except KeyError as error:
        raise MeasureError(f"no {error} in the burst record") from None
    uniform = np.arange(time[0], time[-1], STEP_S)
    if uniform.size < 100:
        raise MeasureError("the burst record is too short for a spectrum")
    samples = np.interp(uniform, time, differential) - differential[0]
    padded = np.zeros(int(round(LENGTH_S / STEP_S)))
    padded[:samples.size] = samples
    magnitude = np.abs(np.fft.rfft(padded)) * STEP_S
    frequency = np.fft.rfftfreq(padded.size, STEP_S)
    keep = frequency <= TOP_HZ
    return frequency[keep], 20 * np.log10(np.maximum(magnitude[keep], 1e-30))


def level(frequency, decibels, at):
    return float(np.interp(at, frequency, decibels))


def worst_difference(model, transistors):
    """Frequency and dB of the largest model - transistors difference where the transistors'
    spectrum lies within DEPTH_DB of its peak."""
    frequency, reference = transistors
    if model[0].shape != frequency.shape:
        raise MeasureError("the model and transistor spectra have different bins")
    difference = np.where(reference >= np.max(reference) - DEPTH_DB, model[1] - reference, 0.0)
    index = int(np.argmax(np.abs(difference)))
    return float(frequency[index]), float(difference[index])


def main(run_folder, markdown, picture):
    folder = Path(run_folder)
    try:
        run_constants(folder)
        spectra = {name: spectrum(read(folder / f"{name}.raw")) for name in ("model", "transistors")}
        worst = worst_difference(spectra["model"], spectra["transistors"])
    except (RawError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rows = []
    for name, (frequency, decibels) in spectra.items():
        peak = frequency[int(np.argmax(decibels))]
        print(f"{name}_peak_mhz = {peak / 1e6:.4g}")
        values = [level(frequency, decibels, at) for at in HARMONICS]
        for at, value in zip(HARMONICS, values):
            print(f"{name}_{at / 1e6:.0f}mhz_db = {value:.4g}")
        rows.append((name, peak, values))
    for index, at in enumerate(HARMONICS):
        print(f"difference_{at / 1e6:.0f}mhz_db = {rows[0][2][index] - rows[1][2][index]:.3g}")
    print(f"worst_difference_db = {worst[1]:.3g}")
    print(f"worst_difference_mhz = {worst[0] / 1e6:.4g}")
    write_markdown(Path(markdown), rows, worst)
    plot(Path(picture), spectra)
    return 0


def write_markdown(path, rows, worst):
    heading = " | ".join(f"{at / 1e6:.0f} MHz (dB)" for at in HARMONICS)
    lines = [
        "# Burst spectrum",
        "",
        "The spectrum of one burst's differential output (outa - outb), less its 7 V rest, from the model bench at tt. "
        "The model and the transistor burst run on the same switch commands, rails and transducer. Each record is "
        f"resampled every {STEP_S * 1e9:g} ns and padded with its rest value to {LENGTH_S * 1e6:g} us, and the "
        "magnitude is given in dB of 1 V/Hz.",
        "",
        f"| Record | Peak (MHz) | {heading} |",
        "|---|---|" + "---|" * len(HARMONICS),
    ]
    for name, peak, values in rows:
        lines.append(f"| {name} | {peak / 1e6:.2f} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    lines += [
        "",
        "The model's levels differ from the transistors' by "
        + ", ".join(f"{rows[0][2][i] - rows[1][2][i]:+.3f} dB at {at / 1e6:.0f} MHz" for i, at in enumerate(HARMONICS))
        + f". Wherever the transistors' spectrum lies within {DEPTH_DB} dB of its peak, up to "
        f"{TOP_HZ / 1e6:.0f} MHz, the largest difference is {worst[1]:+.2f} dB (at {worst[0] / 1e6:.2f} MHz).",
        "",
        f"Made by `make spectrum` at tt, commit {commit()}.",
        "",
        "![Burst spectrum](model_spectrum.png)",
        "",
    ]
    path.write_text("\n".join(lines))


def plot(path, spectra):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.5))
    for name, (frequency, decibels) in spectra.items():
        axes.plot(frequency / 1e6, decibels, label=name, linewidth=1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("magnitude (dB V/Hz)")
    top = max(float(np.max(decibels)) for _, decibels in spectra.values())
    axes.set_ylim(top - 80, top + 5)
    axes.grid(True)
    axes.legend()
    axes.set_title("One burst, differential output, tt")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 -m model.spectrum RUN_FOLDER MARKDOWN PICTURE", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
