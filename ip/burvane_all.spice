* ---------------------------------------------------------------------------
* burvane_all.spice    Every subcircuit of the buffer in one include
* ---------------------------------------------------------------------------

.include bias.spice
.include input_stage.spice
.include summing_stage.spice
.include output_stage.spice
.include burvane_amp.spice
.include burvane.spice
