* ---------------------------------------------------------------------------
* summing_stage.spice    Folded-cascode summing circuit, floating current source
* ---------------------------------------------------------------------------

.subckt summing_stage vdd vss vbn vbp vbpc vbnc sink_l sink_r source_l source_r gate_p gate_n

* ---------------------------------------------------------------------------
* Top mirror
* ---------------------------------------------------------------------------

* The supply devices carry I_F plus the NMOS pair current, 150 to 220 uA at tt.
* Their |Vgs| and that of the bottom mirror must leave the floating source
* about 0.2 V at ss_cold, which keeps them near moderate inversion.
XMPL   sink_l    top_l     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=240   L=0.8   nf=8   ad=34.8    as=43.5    pd=242.32  ps=302.9  $ 192 um2 for offset, |Vgs| 0.82 V at ss_cold
XMPR   sink_r    top_l     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=240   L=0.8   nf=8   ad=34.8    as=43.5    pd=242.32  ps=302.9  $ matched to XMPL
XCPL   top_l     vbpc      sink_l    vdd       sky130_fd_pr__pfet_01v8       W=240   L=0.5   nf=8   ad=34.8    as=43.5    pd=242.32  ps=302.9  $ convention density at I_F
XCPR   gate_p    vbpc      sink_r    vdd       sky130_fd_pr__pfet_01v8       W=240   L=0.5   nf=8   ad=34.8    as=43.5    pd=242.32  ps=302.9  $ matched to XCPL

* ---------------------------------------------------------------------------
* Bottom mirror
* ---------------------------------------------------------------------------

* The fold nodes sit near 0.15 V, below the PMOS pairs' tail at an input of
* 0 V at ff and fs hot, so the supply devices run near weak inversion.

XMNL   source_l  bot_l     vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=200   L=1     nf=10  ad=29      as=34.8    pd=202.9   ps=243.48 $ saturation voltage under 0.13 V at 100 C
XMNR   source_r  bot_l     vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=200   L=1     nf=10  ad=29      as=34.8    pd=202.9   ps=243.48 $ matched to XMNL
XCNL   bot_l     vbnc      source_l  vss       sky130_fd_pr__nfet_01v8       W=60    L=0.5   nf=4   ad=8.7     as=13.05   pd=61.16   ps=91.74  $ convention density at I_F
XCNR   gate_n    vbnc      source_r  vss       sky130_fd_pr__nfet_01v8       W=60    L=0.5   nf=4   ad=8.7     as=13.05   pd=61.16   ps=91.74  $ matched to XCNL

* ---------------------------------------------------------------------------
* Floating current source
* ---------------------------------------------------------------------------

XFN    top_l     float_n   bot_l     vss       sky130_fd_pr__nfet_01v8_lvt   W=40    L=0.5   nf=2   ad=5.8     as=11.6    pd=40.58   ps=81.16  $ half of I_F, weak inversion for low Vdsat
XFP    bot_l     float_p   top_l     top_l     sky130_fd_pr__pfet_01v8_lvt   W=240   L=0.5   nf=12  ad=34.8    as=40.6    pd=243.48  ps=284.06 $ half of I_F, own well and low density for the stack sink

* ---------------------------------------------------------------------------
* Floating source bias stacks
* ---------------------------------------------------------------------------

* Each stack copies the bottom or top mirror device and its floating device at
* 20 uA, so the translinear loop sets about 75 uA in XFN and in XFP at tt.
* I_F is 2.7 I_T at tt so that it stays above 2.1 I_T at the cold corners,
* because the tail nodes discharge into the pairs at the start of a step and
* would cut off a right-branch cascode.
XSNB   float_n   vbp       vdd       vdd       sky130_fd_pr__pfet_01v8       W=40    L=1     nf=2   ad=5.8     as=11.6    pd=40.58   ps=81.16  $ 20 uA, two unit sources
XSN2   float_n   float_n   stack_n   vss       sky130_fd_pr__nfet_01v8_lvt   W=7.5   L=0.5          ad=2.175   as=2.175   pd=15.58   ps=15.58  $ XFN at 20 of its 75 uA, trimmed in simulation
XSN1   stack_n   stack_n   vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=26.7  L=1     nf=2   ad=3.8715  as=7.743   pd=27.28   ps=54.56  $ XMNL at 150 uA scaled to 20 uA

XSPB   float_p   vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=1            ad=2.9     as=2.9     pd=20.58   ps=20.58  $ 20 uA, two unit sources
XSP2   float_p   float_p   stack_p   stack_p   sky130_fd_pr__pfet_01v8_lvt   W=52    L=0.5   nf=4   ad=7.54    as=11.31   pd=53.16   ps=79.74  $ XFP scaled to 20 uA, own well as XFP
XSP1   stack_p   stack_p   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=32    L=0.8   nf=2   ad=4.64    as=9.28    pd=32.58   ps=65.16  $ XMPL at 150 uA scaled to 20 uA

* ---------------------------------------------------------------------------
* Estimated wire load
* ---------------------------------------------------------------------------

CWTL  top_l    vss  15f
CWBL  bot_l    vss  15f
CWSL  sink_l   vss  20f
CWSR  sink_r   vss  20f
CWOL  source_l vss  20f
CWOR  source_r vss  20f
CWGP  gate_p   vss  10f
CWGN  gate_n   vss  10f

.ends summing_stage
