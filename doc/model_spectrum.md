# Burst spectrum

The spectrum of one burst's differential output (outa - outb), less its 7 V rest, from the model bench at tt. The model and the transistor burst run on the same switch commands, rails and transducer. Each record is resampled every 0.05 ns and padded with its rest value to 20 us, and the magnitude is given in dB of 1 V/Hz.

| Record | Peak (MHz) | 5 MHz (dB) | 15 MHz (dB) | 25 MHz (dB) |
|---|---|---|---|---|
| model | 4.50 | -126.2 | -138.0 | -149.2 |
| transistors | 4.50 | -126.2 | -138.0 | -149.2 |

The model's levels differ from the transistors' by +0.000 dB at 5 MHz, -0.005 dB at 15 MHz, -0.024 dB at 25 MHz. Wherever the transistors' spectrum lies within 40 dB of its peak, up to 100 MHz, the largest difference is +0.34 dB (at 40.60 MHz).

Made by `make spectrum` at tt, commit 33876f8.

![Burst spectrum](model_spectrum.png)
