# Burst bench: v7's energy followed the transducer's ringing at the end of the record

The burst bench ended 0.34 us after the burst, while the transducer still rang with a time constant of 0.32 us. v7's energy a frame, and the average power with returns credited, counted the charge that the ringing had moved through A_LO up to the last point. Truncating the record of commit d6065b4 at tt anywhere from 1.9 to 2.2 us moves v7's energy between -1.998 and -2.295 nJ and the credited power between 14.7 and 17.1 uW, while the average power row moves by 0.02 uW, since v7 is not counted there.

The charge that the motional capacitor still takes until it rests at outa minus outb comes through A_LO from v7, so v7's energy now adds v7 times 4 pF times what its voltage lacks at the end (v(xload.motion_c) is in the record). On the same truncations the sum stays at -2.170 nJ within 3 pJ. With it the bench ends 50 ns into the sleep after the burst and starts en 80 ns sooner, 410 ns after the first sleep, which leaves 110 ns before the 300 ns window that the average power reads.

Runs: burst at tt at commit d6065b4, truncated, and at commit defa339.
