# model: outputs drooping through the dead time

After the body effect the model bench at tt gave slew_error_pct = 25.3, again from outa's fall, and outa's first fall agreed within 2 % while its second did not (1.22 against 1.63 V/ns).

The 90 % level of a falling outa is 8.8 V, only 0.2 V below the rail. Through the clock of dead time after A_HI breaks, the bleeder and the transducer's motional current pull outa down at about 35 mV/ns. In the transistors the channel charge of the turning-off A_HI first lifts outa by about 30 mV, and the output's junctions slow the droop, so outa was still above 8.8 V when A_LO made. The model, with neither, crossed 8.8 V during the dead time, and its 10 to 90 % time took in part of the droop. The model also left out the kit buffers between the sequencer and the shifters, so its gates moved about 0.3 ns early. outb does the same on its falls.

We added, each from a block run of the switches at the corner:

- the capacitance of out with both switches off, less their gate-drain parts, as c_sw_a (to v9) and c_sw_b (to vss);
- each switch's gate-drain capacitance cgd between its gate and out;
- the channel's charge, cch times the overdrive, shared between the channel's two ends, with cch the gate capacitance on less off.

The shifter run now drives set, clr and the bottom inputs through the kit's buf_2 as ps_analog does. With the output capacitance and the buffers alone the error was 23.0 %. A first try that took cgd out of the gate and output capacitance without yet putting it between gate and out gave 30.9 %. With all three parts the error was 20.0 %, now from outb's fall (next note).
