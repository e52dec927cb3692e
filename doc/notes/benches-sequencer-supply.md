# Benches: sequencer outputs while vdd is off

The macro benches run the sequencer through d_cosim, whose dac_bridge drives a fixed {vdd} for a high output whatever the vdd node does. That is right while vdd is up, which every other bench assumes. In a run where vdd ramps after the high rails, a register that happened to be high would drive 1.8 V into the kit buffers and their unpowered supply, which no powered-down logic can do.

The sequencing bench includes its own copy of the wrapper (`benches/seq_cosim_supplied.spice`), in which each bridge output is scaled by the vdd node before it reaches the buffers, so the commands follow vdd up and down. The registers still start at Verilator's fixed values, so the state that the synthesised logic powers up in is only seen with the gate-level sequencer (bench sequencing_gates).
