# ps_bias: start-up slower with the redrawn mirror as its load

The bias bench loaded each output with a stand-in diode (W 2, L 1). After the top shifter's mirror went to 0.55/1 um fingers (note 'ps_ls_top: mirror pulse current above twice nominal'), the real mirror input is a 0.55/1 um diode whose 0.4 V overdrive gives about half the stand-in's transconductance, and each output also carries the gates of the mirror's 40 output fingers, which the stand-in left out. With both in the bench, and the 20 by 20 um MIM capacitors C3 and C4 on iref0 and iref1, the current settled within 2 % in 253 ns at ss_cold and 242 ns at ss_hot, after the refresh that the sequencer starts 40 clocks (200 ns) after wake, when iref was only 88 % of its final value at ss_cold.

The cause is the time constant of C3 (0.8 pF) with the diode's transconductance. C3 and C4 were added to hold the outputs against the kick of pbias at enable, while the outputs had only the stand-in's small gate on them; the 40 output gates now do much of that.

Fix: the bench's load is the shifter's real mirror input (the diode and the 40 gates), and C3 and C4 are 10 by 10 um (0.2 pF). In the bias bench the start-up is now 121 ns at tt, 146 ns at ss_hot, 158 ns at ss_cold and 100 ns at ff_hot, before the refresh at every corner. The lowest output and the largest thin-oxide pair are unchanged (0.0068 V below ground and 1.9885 V at ff_hot). With 2 by 2 um capacitors the pair rose to 2.014 V and the output fell 0.034 V below ground at ff_hot, so 10 by 10 um was kept.
