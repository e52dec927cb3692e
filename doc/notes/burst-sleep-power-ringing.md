# Burst bench: sleep power read while the transducer rang

The first burst bench read the sleep power over the last 0.5 us of the run, about 0.6 us after the burst. At tt it gave 9 uW, almost all of it from the 7 V rail. The transducer's series branch (4 pF, 253 uH, 1.59 kOhm) still rang with a time constant of about 0.3 us, and the charge that the ringing moved through A_LO and B_LO did not average out over 0.5 us.

The sleep power is now read over the 300 ns before en rises, while the macro is asleep after its first reset and the transducer is still. The ringing after the burst stays in the burst energy, where it belongs. The figure at tt fell to 0.002 uW.
