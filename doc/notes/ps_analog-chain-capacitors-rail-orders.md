# ps_analog: chain capacitors beyond their rating when rails part

The decoupling chain puts a MIM capacitor between each pair of neighbouring rails (v9 - v7, v7 - v4 and v5 - v2), rated for 5.0 V between its plates. At the top of the supply ranges they hold 2.1, 3.15 and 3.15 V, but a rail order that lets one rail of a pair come up or go down without the other puts the whole rail across the capacitor. The sequencing runs of commit cbe20c6 show it at every corner run:

| Capacitor | Order | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| v9 - v7 | 6, v7 2 us behind | 9.00 V | 8.55 V | 9.45 V |
| v9 - v7 | 3, v9 2 us ahead, and 15, v9 falling 2 us after the others | 9.00 V | 8.55 V | 9.45 V |
| v7 - v4 | 8, v4 2 us behind | 7.00 V | 6.45 V | 7.35 V |
| v7 - v4 | 5, v7 2 us ahead | 6.76 V | 6.23 V | 7.08 V |
| v5 - v2 | 9, v5 ahead; 12, v2 behind; 18, v2 falling first | 5.001 V | 4.75 V | 5.25 V |

Orders 3, 5, 8 and 15 broke a 5 V gate or a junction before the chain was built, and the capacitors add one more reason. Orders 6, 9 and 12 passed at tt and ss_cold before, and order 18 is new. All four now fail on the capacitor alone, where they fail (9, 12 and 18 pass at ss_cold, where v5 is 4.75 V). At tt v5 is 5.0 V, so the v5 - v2 capacitor holds its whole rating with v2 at ground and fails by under 1 mV.

No kit capacitor holds 9 V, and v9 - v7 and v7 - v4 carry the floating supply's charge, so those two stay, and the datasheet now requires v9 - v7 and v7 - v4 to stay at or below 5.0 V at every instant. Rails that follow v9 in proportion, or come up together, meet it (order 0). v7 - v4 takes the 5.0 V limit in place of the 5.5 V that a 5 V gate allowed.

The v5 - v2 capacitor is different. It is 20 pF, v5's supply current returns to ground and not to v2, and it is the only reason why v2 must now rise with or before v5 and fall with or after it. A VPP capacitor there (rated 5.5 V, above v5's 5.25 V) or none at all would let v5 and v2 come and go in any order again. That is a change to the decoupling of ps_analog and was not made here, so the datasheet requires v5 - v2 to stay at or below 5.0 V at every instant for now.
