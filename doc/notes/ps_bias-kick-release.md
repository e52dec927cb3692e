# ps_bias: start-up kick released too early

The first start-up pulled pbias to ground through an NMOS while the sense node was low. The sense PMOS (gate on pbias) charged the sense node within a few nanoseconds of the kick, and the kick was released before nbias had charged. pbias then recovered through the diode-connected PMOS faster than nbias rose, and the output current collapsed to about 0.65 uA before it crept back. The bias bench showed a settle_ns of 148 ns at ss_cold and 110 ns at tt, with the core spending most of that time close to its zero-current state.

The kick now injects current into nbias instead. The kick can no longer end itself, because the sense PMOS only conducts once MN2 has pulled pbias down, which needs both core nodes to be up. The core is then above its operating point when the kick stops, and it settles from above without ringing. An NMOS follower was tried as the injector first, but its output stops near vdd minus a body-affected threshold, about 0.7 V at ss_cold, and it left 80 ns of dead time there. A PMOS pair from vdd (MPK1, MPK2, L 1) replaced it, and settle_ns is now 55 to 68 ns at the four corners.
