* ---------------------------------------------------------------------------
* burvane_amp.spice    Two-stage rail-to-rail amplifier of four blocks
* ---------------------------------------------------------------------------

.subckt burvane_amp vdd vss inp inn out pd

xbias    vdd vss pd vbn vbp vbnc vbpc pdb                                   bias
xinput   vdd vss inp inn vbn vbp sink_l sink_r source_l source_r            input_stage
xsumming vdd vss pd pdb vbn vbp vbpc vbnc sink_l sink_r source_l source_r sink_r source_r gate_p gate_n summing_stage
xoutput  vdd vss pd pdb vbn vbp gate_p gate_n out                           output_stage

* ---------------------------------------------------------------------------
* Estimated wire load
* ---------------------------------------------------------------------------

CWBN  vbn  vss  20f
CWBP  vbp  vss  20f
CWNC  vbnc vss  20f
CWPC  vbpc vss  20f
CWIN  inn  vss  20f
CWPB  pdb  vss  20f

.ends burvane_amp
