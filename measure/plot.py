import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import sequence  # noqa: E402
from . import waveform as wf  # noqa: E402
from .raw import read  # noqa: E402


def main(raw_path, png_path, title):
    data = read(raw_path)
    time = data["time"]
    enable = wf.crossing(time, data["v(en)"], 0.5 * max(data["v(en)"]), True)
    burst = sequence.Burst(sequence.Clock(time, data["v(src_clk)"]), enable)
    start = burst.time(0)
    half = burst.time(sequence.HALF) - start
    span = (time > start - 0.2 * half) & (time < start + 5.5 * half)
    nanoseconds = (time[span] - start) * 1e9

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(nanoseconds, data["v(outa)"][span], label="outa")
    axes[0].plot(nanoseconds, data["v(outb)"][span], label="outb")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right")
    axes[1].plot(nanoseconds, data["v(outa)"][span] - data["v(outb)"][span], color="black")
    axes[1].set_ylabel("outa - outb (V)")
    axes[1].set_xlabel("time from the first break (ns)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "burst")
