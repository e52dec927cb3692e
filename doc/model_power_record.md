# Model power record

A record of 100 frames of 106.4 us, one 400 ns burst in each, run on the Verilog-A model with the constants that the model bench fits at tt. The switch commands and bias_en are one PWL with no clock. Each frame enables the bias, fires the burst at the clock where the macro would after its wake, and drops the bias 5 clocks after the last make. The rails come through the bench feeds and the transducer is the bench model.

| Rail | Energy a frame (nJ) | Average power (uW) |
|---|---|---|
| vdd | 0.051 | 0.48 |
| v9 | 3.097 | 29.11 |
| v7 | -2.168 | -20.38 |
| v4 | -0.109 | -1.02 |
| v5 | 0.116 | 1.09 |
| v2 | 0.533 | 5.01 |
| all, net | 1.520 | 14.29 |
| all, returned energy not credited | 3.797 | 35.69 |

The frames agree within 3.4 pJ. A negative entry is energy that the rail takes back. The model has no leakage and no logic, and its levels do not show the refresh pulses of the wake and sleep orders, so the figures leave out the sleep current, the sequencer and four shifter pulses a frame.

Made by `make power-record` at tt, commit 33876f8.

![Power record](model_power_record.png)
