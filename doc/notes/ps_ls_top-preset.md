# ps_ls_top: power-up preset through the rail ramp

Two first cuts of the preset failed in the ls_top_ramp testbench.

- A second NAND pull-down that pre switches in (on q for pre = vhi, on qb through an inverter for pre = vlo) gave the wrong state for pre = vlo at tt. While the rails are below the thresholds the pulsed nodes sit at about 60 % of the supply, both NAND outputs are pulled high, and the latch resolves from there on small load differences (the predriver on qb against nothing on q), not on the skew.
- Weak long NMOS from q and qb to vlo, gated by pre and by its inverse, fixed tt and ss_cold but failed both instances at ff_hot. The 20 um gates couple pre and its inverse into the very node they should pull the other way while the rails rise.

The fix is a 5 um by 5 um MIM capacitor from pre to qb, which carries qb along with vhi or with vlo as the rails ramp, plus a dummy predriver on q so both latch outputs carry the same load. The second NAND pull-downs are kept, since they skew the latch the same way once it has gain. The ramp testbench now ends with both outputs on their rails at tt, ss_cold, ss_hot and ff_hot, and both are on their rails from about 2 us, well before the switches can conduct.
