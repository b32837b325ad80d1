* ---------------------------------------------------------------------------
* summing_stage.spice    Folded-cascode summing circuit, floating current source
* ---------------------------------------------------------------------------

.subckt summing_stage vdd vss pd pdb vbn vbp vbpc vbnc sink_l sink_r source_l source_r sense_sink sense_source gate_p gate_n

* ---------------------------------------------------------------------------
* Top mirror
* ---------------------------------------------------------------------------

* The supply devices carry I_F plus the NMOS pair current, 150 to 220 uA at tt.
* Their |Vgs| and that of the bottom mirror must leave the floating source
* about 0.2 V at ss_cold, which keeps them near moderate inversion.
XMPL   sink_l    top_l     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=240   L=0.8   nf=8   ad=34.8    as=43.5    pd=242.32  ps=302.9  $ 192 um2 for offset, |Vgs| 0.76 V at ss_cold
XMPR   sink_r    top_l     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=240   L=0.8   nf=8   ad=34.8    as=43.5    pd=242.32  ps=302.9  $ matched to XMPL
XCPL   top_l     vbpc      sink_l    vdd       sky130_fd_pr__pfet_01v8_lvt   W=480   L=0.5   nf=16  ad=69.6    as=78.3    pd=484.64  ps=545.22 $ LVT so that vbpc is 0.58 V at ss_cold
XCPR   gate_p    boost_p   sink_r    vdd       sky130_fd_pr__pfet_01v8_lvt   W=480   L=0.5   nf=16  ad=69.6    as=78.3    pd=484.64  ps=545.22 $ matched to XCPL, in triode at ff_hot

* ---------------------------------------------------------------------------
* Bottom mirror
* ---------------------------------------------------------------------------

* The fold nodes sit near 0.15 V, below the PMOS pairs' tail at an input of
* 0 V at ff and fs hot, so the supply devices run near weak inversion.

XMNL   source_l  bot_l     vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=200   L=1     nf=10  ad=29      as=34.8    pd=202.9   ps=243.48 $ saturation voltage at most 0.135 V at ff_hot
XMNR   source_r  bot_l     vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=200   L=1     nf=10  ad=29      as=34.8    pd=202.9   ps=243.48 $ matched to XMNL
XCNL   bot_l     vbnc      source_l  vss       sky130_fd_pr__nfet_01v8       W=60    L=0.5   nf=4   ad=8.7     as=13.05   pd=61.16   ps=91.74  $ convention density at I_F
XCNR   gate_n    boost_n   source_r  vss       sky130_fd_pr__nfet_01v8       W=60    L=0.5   nf=4   ad=8.7     as=13.05   pd=61.16   ps=91.74  $ matched to XCNL

* ---------------------------------------------------------------------------
* Cascode boosters
* ---------------------------------------------------------------------------

* Each booster holds its right fold node at the left one, so both mirror
* devices of a side see one drain voltage. The sense inputs are ports only so
* that the booster bench can break each loop there. burvane_amp ties them to
* sink_r and source_r.

* XCPR booster, NMOS input folded into copies of XCPL
XBPT   tail_bp   vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=1     nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16  $ 20 uA, two unit sources
XBP1   fold_pl   sink_l    tail_bp   vss       sky130_fd_pr__nfet_01v8_lvt   W=10    L=0.5   nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16  $ gm/ID 20 at tt
XBP2   fold_pr   sense_sink tail_bp   vss       sky130_fd_pr__nfet_01v8_lvt   W=10    L=0.5   nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16  $ matched to XBP1
XBPS1  fold_pl   vbp       vdd       vdd       sky130_fd_pr__pfet_01v8       W=40    L=1     nf=2   ad=5.8     as=11.6    pd=40.58   ps=81.16  $ 20 uA, two unit sources
XBPS2  fold_pr   vbp       vdd       vdd       sky130_fd_pr__pfet_01v8       W=40    L=1     nf=2   ad=5.8     as=11.6    pd=40.58   ps=81.16  $ 20 uA, two unit sources
XBPC1  mirror_bp vbpc      fold_pl   vdd       sky130_fd_pr__pfet_01v8_lvt   W=32    L=0.5   nf=2   ad=4.64    as=9.28    pd=32.58   ps=65.16  $ XCPL density, fold 23 mV below sink_l at tt
XBPC2  boost_p   vbpc      fold_pr   vdd       sky130_fd_pr__pfet_01v8_lvt   W=32    L=0.5   nf=2   ad=4.64    as=9.28    pd=32.58   ps=65.16  $ matched to XBPC1
XBPM1  mirror_bp mirror_bp vss       vss       sky130_fd_pr__nfet_01v8       W=2.5   L=2            ad=0.725   as=0.725   pd=5.58    ps=5.58   $ 10 uA, L=2 against the booster offset
XBPM2  boost_p   mirror_bp vss       vss       sky130_fd_pr__nfet_01v8       W=2.5   L=2            ad=0.725   as=0.725   pd=5.58    ps=5.58   $ matched to XBPM1

* XCNR booster, PMOS LVT input folded into LVT cascodes
XBNT   tail_bn   vbp       vdd       vdd       sky130_fd_pr__pfet_01v8       W=40    L=1     nf=2   ad=5.8     as=11.6    pd=40.58   ps=81.16  $ 20 uA, two unit sources
XBN1   fold_nl   source_l  tail_bn   vdd       sky130_fd_pr__pfet_01v8_lvt   W=20    L=0.5   nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16  $ gm/ID 15 at tt
XBN2   fold_nr   sense_source tail_bn   vdd       sky130_fd_pr__pfet_01v8_lvt   W=20    L=0.5   nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16  $ matched to XBN1
XBNS1  fold_nl   vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=1     nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16  $ 20 uA, two unit sources
XBNS2  fold_nr   vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=1     nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16  $ 20 uA, two unit sources
XBNC1  mirror_bn vbnc      fold_nl   vss       sky130_fd_pr__nfet_01v8_lvt   W=4     L=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58   $ LVT, fold 0.1 V above source_l at tt
XBNC2  boost_n   vbnc      fold_nr   vss       sky130_fd_pr__nfet_01v8_lvt   W=4     L=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58   $ matched to XBNC1
XBNM1  mirror_bn mirror_bn vdd       vdd       sky130_fd_pr__pfet_01v8       W=5     L=0.5          ad=1.45    as=1.45    pd=10.58   ps=10.58  $ 10 uA, short for a fast mirror pole
XBNM2  boost_n   mirror_bn vdd       vdd       sky130_fd_pr__pfet_01v8       W=5     L=0.5          ad=1.45    as=1.45    pd=10.58   ps=10.58  $ matched to XBNM1
XBNCC  boost_n   vss                           sky130_fd_pr__cap_mim_m3_1    W=8    L=8                                                 $ 0.13 pF, sets the loop's unity gain

* Power-down
XOFBP  boost_p   pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ XCPR off, minimum for leakage
XOFBN  boost_n   pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ XCNR off, minimum for leakage

* The bottom mirror and the floating source are parked too. Left free,
* float_p falls, XFP lifts bot_l to vdd, and the bottom mirror sinks the
* leakage of the off PMOS pairs' end dummies (7.6 uA at ff_hot). top_l stays
* free, because a parked top_l puts the whole supply across the off XFP.
XOFBL  bot_l     pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ bottom mirror off, minimum for leakage
XOFFP  float_p   pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ XFP off, minimum for leakage
XOFFN  float_n   pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ XFN off, minimum for leakage

* ---------------------------------------------------------------------------
* Floating current source
* ---------------------------------------------------------------------------

* XFN and XFP see 0.25 V (ss_cold_rc_low) to 1.04 V (ff_hot) across them,
* while their stack copies sit at their own gate voltage. XFN at L=1 keeps
* its copy within 8%. XFP stays at L=0.5 and its copy is off by up to 48%
* at ff_hot, because a longer XFP carries top_l's movement into float_p and
* took the rising step at ff_hot 26% away from the model.
XFN    top_l     float_n   bot_l     vss       sky130_fd_pr__nfet_01v8_lvt     W=60    L=1     nf=2   ad=8.7     as=17.4    pd=60.58   ps=121.2   $ copy within 8%, gate area as small as that allows
XFP    bot_l     float_p   top_l     top_l     sky130_fd_pr__pfet_01v8_lvt     W=240   L=0.5   nf=12  ad=34.8    as=40.6    pd=243.48  ps=284.06  $ half of I_F, own well and low density for the stack sink

* ---------------------------------------------------------------------------
* Floating source bias stacks
* ---------------------------------------------------------------------------

* Each stack copies a mirror input device and a floating device at 20 uA,
* which sets I_F at 2.1 I_T to 2.6 I_T over the corners. The mirror copies
* sit under copies of the cascodes, so they work at the drain voltage of
* XMNL and XMPL; keep all four at 1/7.5 of the device they copy.
XSNB   float_n   vbp       vdd       vdd       sky130_fd_pr__pfet_01v8         W=40    L=1     nf=2   ad=5.8     as=11.6    pd=40.58   ps=81.16   $ 20 uA, two unit sources
XSN2   float_n   float_n   stack_n   vss       sky130_fd_pr__nfet_01v8_lvt     W=15    L=1            ad=4.35    as=4.35    pd=30.58   ps=30.58   $ XFN/4, ratio trimmed in simulation
XSNC   stack_n   vbnc      copy_n    vss       sky130_fd_pr__nfet_01v8         W=8     L=0.5          ad=2.32    as=2.32    pd=16.58   ps=16.58   $ XCNL/7.5
XSN1   copy_n    stack_n   vss       vss       sky130_fd_pr__nfet_01v8_lvt     W=26.7  L=1     nf=2   ad=3.871   as=7.743   pd=27.28   ps=54.56   $ XMNL/7.5

XSPB   float_p   vbn       vss       vss       sky130_fd_pr__nfet_01v8         W=10    L=1            ad=2.9     as=2.9     pd=20.58   ps=20.58   $ 20 uA, two unit sources
XSP2   float_p   float_p   stack_p   stack_p   sky130_fd_pr__pfet_01v8_lvt     W=52    L=0.5   nf=4   ad=7.54    as=11.31   pd=53.16   ps=79.74   $ XFP/4.6, own well as XFP
XSP1   copy_p    stack_p   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt     W=32    L=0.8   nf=2   ad=4.64    as=9.28    pd=32.58   ps=65.16   $ XMPL/7.5
XSPC   stack_p   vbpc      copy_p    vdd       sky130_fd_pr__pfet_01v8_lvt     W=64    L=0.5   nf=2   ad=9.28    as=18.56   pd=64.58   ps=129.16  $ XCPL/7.5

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
CWBP  boost_p  vss  10f
CWBN  boost_n  vss  10f

.ends summing_stage
