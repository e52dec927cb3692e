# Benches: a sleep started from the operating point missed the bias's slow fall

The gate-level sleep bench first started asleep from the operating point: rst_n high, the wake latch held clear with `.ic` so that the sequencer's registers sit in reset, B_LO's register (which has no reset) set through its slave latch, and the top latches in the state that the refresh leaves. At ff_hot it read 0.183 uA against the 0.411 uA of the bench that woke the macro by a pin reset and let it sleep. v9 gave 0.024 uA against 0.252 uA, the logic 0.0878 uA against 0.0900 uA.

Node by node, the d_cosim decks of both kinds differed only at the bias outputs iref0 and iref1 (and the mirror nodes behind them). After the sleep order drops bias_en, the bias leaves them at about 1.09 V on their own capacitance, and they fall slowly through the top shifters' mirror inputs: 0.82 V 20 ns later, 0.45 V after 0.5 us. Meanwhile each shifter's 1:20 mirror carries part of the 0.25 uA that v9 gives. The operating point puts them at 18 mV. Holding bias_en high from the operating point on did not help, because the beta multiplier rests in its zero-current state there (iref at 0.30 V) and only starts on an enable edge.

The sleep benches now hold bias_en high through a switch from 5 ns to 255 ns, so the bias starts and settles, and then let the sequencer's own low output take it down, as the sleep order does. The current is read from 190 ns after that, as before. At ff_hot the sleep bench gives 0.4153 uA (v9 0.2535 uA) and sleep_flipped 0.6976 uA, against 0.4107 and 0.6941 uA. The logic reads 0.0878 uA: after a real wake its current still falls for microseconds (0.0965 uA 0.1 us into the old window, 0.0887 uA at its end), and the new benches start from its settled state.

The first check of the wake latch compared the latch's level in the window with half of its own largest value, which fails on a record in which the latch never sets. It now compares with half of vdd.

Runs: sleep and the d_cosim decks at ff_hot on the branch before commit 5e513f5, and sleep and sleep_flipped at ff_hot at commit defa339.
