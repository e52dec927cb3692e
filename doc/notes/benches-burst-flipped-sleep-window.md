# burst_flipped: the sleep before en never settled

burst_flipped waited 1 us more than the burst before en, so that the transducer's ringing from the first wake, which moves outa from v9 to v7, would die away before the sleep power is read. It did not: at tt the 300 ns before en still carry 23.6 uW on v7, and the window's mean swings by tens of microwatts with its phase. The bench's average power figures (38.8 uW, credited 37.5 uW) therefore read the ringing, and no row reads them.

The wait was dropped. burst_flipped now runs on the burst's times, and its record up to en holds the wake and refresh from the flipped state, the sleep order and the sleep, from which the sleep_flipped_stress rows are read. Up to 923.5 ns they give the same stress and capacitor figures as up to the old 1503.5 ns (5.133, 9.047 and 2.011 V at tt), and the same as the d_cosim twin sleep_flipped_stress that they replace, within 1.2 mV.

Runs: burst_flipped and sleep_flipped_stress at tt at commit d6065b4.
