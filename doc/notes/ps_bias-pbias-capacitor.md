# ps_bias: a capacitor from pbias to vdd

After the changes to the enable edges (note 'ps_bias: outputs and core nodes pushed past the rails at enable and sleep'), pbias still rose a few mV above vdd at enable, which at ff_hot, where vdd is 1.98 V, keeps the largest thin-oxide pair of the bias bench above 1.98 V. A MIM capacitor from pbias to vdd, to hold pbias to vdd through the release of MPD, was tried and dropped, because it made the start-up (settle_ns) 255 ns at ss_cold, where the sequencer then started the refresh 120 ns after wake (200 ns now).
