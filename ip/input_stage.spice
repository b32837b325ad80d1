* ----------------------------------------------------------------------------
* input_stage.spice    Constant-gm rail-to-rail input stage
* ----------------------------------------------------------------------------

.subckt input_stage vdd vss inp inn vbn vbp sink_l sink_r source_l source_r

* Junction areas are the single-finger values summed over the fingers.

* ----------------------------------------------------------------------------
* NMOS main pairs
* ----------------------------------------------------------------------------

XMNA1 sink_l   inn tail_na vss     sky130_fd_pr__nfet_01v8_lvt W=46  L=1.3  nf=4
+ ad=13.34  as=13.34  pd=94.32   ps=94.32     $ 60 um2 for offset, W/L 35 for PMOS gm/ID when hot
XMNA2 sink_r   inp tail_na vss     sky130_fd_pr__nfet_01v8_lvt W=46  L=1.3  nf=4
+ ad=13.34  as=13.34  pd=94.32   ps=94.32     $ matched to XMNA1
XMNB1 sink_l   inn tail_nb vss     sky130_fd_pr__nfet_01v8_lvt W=46  L=1.3  nf=4
+ ad=13.34  as=13.34  pd=94.32   ps=94.32     $ copy of pair A
XMNB2 sink_r   inp tail_nb vss     sky130_fd_pr__nfet_01v8_lvt W=46  L=1.3  nf=4
+ ad=13.34  as=13.34  pd=94.32   ps=94.32     $ copy of pair A

* The row ends on pair A's tail at both sides, each end followed by a dummy
* gate on the same diffusion, with the diffusion beyond it on the rail. A
* dummy with both diffusions on the tail is extracted with the whole tail
* node's junction area on it a second time, about 105 um2 on tail_pa.
XMND1 tail_na  vss vss     vss     sky130_fd_pr__nfet_01v8_lvt W=11.5 L=1.3
+ ad=3.335  as=3.335  pd=23.58   ps=23.58     $ one main finger, held off by vss
XMND2 tail_na  vss vss     vss     sky130_fd_pr__nfet_01v8_lvt W=11.5 L=1.3
+ ad=3.335  as=3.335  pd=23.58   ps=23.58     $ one main finger, held off by vss

* ----------------------------------------------------------------------------
* PMOS main pairs
* ----------------------------------------------------------------------------

XMPA1 source_l inn tail_pa vdd     sky130_fd_pr__pfet_01v8_lvt W=286 L=0.35 nf=20
+ ad=82.94  as=82.94  pd=583.6   ps=583.6     $ 100 um2 at minimum L, gm/ID 19.7 at tt, 16.7 at ff_hot
XMPA2 source_r inp tail_pa vdd     sky130_fd_pr__pfet_01v8_lvt W=286 L=0.35 nf=20
+ ad=82.94  as=82.94  pd=583.6   ps=583.6     $ matched to XMPA1
XMPB1 source_l inn tail_pb vdd     sky130_fd_pr__pfet_01v8_lvt W=286 L=0.35 nf=20
+ ad=82.94  as=82.94  pd=583.6   ps=583.6     $ copy of pair A
XMPB2 source_r inp tail_pb vdd     sky130_fd_pr__pfet_01v8_lvt W=286 L=0.35 nf=20
+ ad=82.94  as=82.94  pd=583.6   ps=583.6     $ copy of pair A

* end dummies on pair A's tail, as in the NMOS row
XMPD1 tail_pa  vdd vdd     vdd     sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35
+ ad=4.147  as=4.147  pd=29.18   ps=29.18     $ one main finger, held off by vdd
XMPD2 tail_pa  vdd vdd     vdd     sky130_fd_pr__pfet_01v8_lvt W=14.3 L=0.35
+ ad=4.147  as=4.147  pd=29.18   ps=29.18     $ one main finger, held off by vdd

* ----------------------------------------------------------------------------
* Control pairs
* ----------------------------------------------------------------------------

* NMOS control pair in deep n-well, p-well tied to tail_nc
XMNC1 tail_pb  inn tail_nc tail_nc sky130_fd_pr__nfet_01v8_lvt W=64.5 L=1.3 nf=6
+ ad=18.705 as=18.705 pd=132.48  ps=132.48    $ 1.4 W of main at its L, tuned on gm spread
XMNC2 tail_pb  inp tail_nc tail_nc sky130_fd_pr__nfet_01v8_lvt W=64.5 L=1.3 nf=6
+ ad=18.705 as=18.705 pd=132.48  ps=132.48    $ matched to XMNC1

* PMOS control pair in its own n-well, tied to tail_pc
XMPC1 tail_nb  inn tail_pc tail_pc sky130_fd_pr__pfet_01v8_lvt W=572 L=0.35 nf=40
+ ad=165.88 as=165.88 pd=1167.2  ps=1167.2    $ 2 W of main, tuned on gm spread
XMPC2 tail_nb  inp tail_pc tail_pc sky130_fd_pr__pfet_01v8_lvt W=572 L=0.35 nf=40
+ ad=165.88 as=165.88 pd=1167.2  ps=1167.2    $ matched to XMPC1

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------

* Tails are islands of two fingers that share a drain, six 5/1 NMOS fingers
* (the bias's unit device) or twelve 10/1 PMOS fingers (half of it, to keep
* the n-tap within reach). The PMOS control tail equals the NMOS tail it
* steals. The NMOS control tail's fingers are 1.05 times wider than the
* other NMOS tails', so that PMOS pair B turns fully off near VDD, which the
* fall step at ff_hot needs. Twenty and twenty-one identical units of either
* type cost the settling at ss_cold.
XMTNA  tail_na  vbn vss     vss     sky130_fd_pr__nfet_01v8     W=30     L=1    nf=6
+ ad=4.35    as=8.7     pd=31.74   ps=63.48     $ 60 uA, six fingers
XMTNB  tail_nb  vbn vss     vss     sky130_fd_pr__nfet_01v8     W=30     L=1    nf=6
+ ad=4.35    as=8.7     pd=31.74   ps=63.48     $ 60 uA, stolen near ground
XMTNC  tail_nc  vbn vss     vss     sky130_fd_pr__nfet_01v8     W=31.5   L=1    nf=6
+ ad=4.5675  as=9.135   pd=33.24   ps=66.48     $ 1.05 of XMTPB so that pair B turns fully off
XMTPA  tail_pa  vbp vdd     vdd     sky130_fd_pr__pfet_01v8     W=120    L=1    nf=12
+ ad=17.4    as=34.8    pd=123.48  ps=246.96    $ 60 uA, twelve fingers
XMTPB  tail_pb  vbp vdd     vdd     sky130_fd_pr__pfet_01v8     W=120    L=1    nf=12
+ ad=17.4    as=34.8    pd=123.48  ps=246.96    $ 60 uA, stolen near VDD
XMTPC  tail_pc  vbp vdd     vdd     sky130_fd_pr__pfet_01v8     W=120    L=1    nf=12
+ ad=17.4    as=34.8    pd=123.48  ps=246.96    $ equal to XMTNB, which it steals

.ends input_stage
