# ps_analog: floating shifter supply overstressed when v9 and v4 part

The sequencing bench with v9 leading the other rails by 2 us (order 3) gives 9.00 V gate to source on the limiter PMOS of the A_HI shifter (xls_a_hi, gate on vlo) at tt, and 8.55 V at ss_cold, against 5.5 V. v4 lagging (order 8) gives the same 9.00 V on the A_LO shifter's latch NMOS, and v9 falling last while asleep (order 15) puts 9.00 V between A_LO's gate and its n-well.

The cause is the floating supply itself. Every device of the top shifters sits between v9 and v4, and A_LO is made with its gate on v4 and its n-well on v9, so whatever v9 - v4 the supplies give appears across a 5 V gate. In normal operation it is 4.75 to 5.25 V. A clamp between v9 and v4 could hold it only by driving current into the v4 supply, which fights that supply when it is off but stiff and lets the clamp dissipate the whole of v9's supply current.

We kept the circuit and wrote the order as a requirement in the datasheet: v9 - v4 must stay at or below 5.5 V at every time, so v4 rises with v9 and falls with it. The margin at nominal is 0.5 V and at the top of the range 0.25 V. The runs of orders 3, 8 and 15 stay in the sequencing record as listed fails.
