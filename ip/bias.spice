* ---------------------------------------------------------------------------
* bias.spice    Beta-multiplier bias with cascode outputs
* ---------------------------------------------------------------------------

.subckt bias vdd vss vbn vbp vbnc vbpc

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

XMP1  ng    pg    vdd   vdd   sky130_fd_pr__pfet_01v8  W=40   L=2    nf=4   ad=11.6   as=11.6   pd=82.32   ps=82.32    $ |Vgs| 1.13 V, MN2 keeps 0.34 V at ss_cold
XMP2  pg    pg    vdd   vdd   sky130_fd_pr__pfet_01v8  W=40   L=2    nf=4   ad=11.6   as=11.6   pd=82.32   ps=82.32    $ matches MP1
XMN1  ng    ng    vss   vss   sky130_fd_pr__nfet_01v8  W=20   L=2    nf=2   ad=5.8    as=5.8    pd=41.16   ps=41.16    $ gm/ID 18 at 10 uA, long L for matching
XMN2  pg    ng    rs    vss   sky130_fd_pr__nfet_01v8  W=160  L=2    nf=16  ad=46.4   as=46.4   pd=329.28  ps=329.28   $ K = 8 at MN1 finger width, gm/ID 23
XR1   rs    vss   vss         sky130_fd_pr__res_high_po_0p35  L=7.2                                                     $ 8.1 kohm, 10 uA at tt

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* MS3 pulls pg low only while ng sits below threshold. With the core running
* MS2 holds su near vss, so MS3 has zero gate drive. MS2 is a full copy of MN1
* and the pull-up is two long devices in series, because a single pull-up
* outgrows a smaller sense device at 1.98 V and -40 C and never lets go.
XMS1  pu    vss   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=20          ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ weak pull-up, 0.27 uA at tt with MS4
XMS4  su    vss   pu    vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=20          ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ halves MS1 current, L=20 is the bin limit
XMS2  su    ng    vss   vss   sky130_fd_pr__nfet_01v8  W=20   L=2    nf=2   ad=5.8    as=5.8    pd=41.16   ps=41.16    $ full copy of MN1, 15x the pull-up at worst
XMS3  pg    su    vss   vss   sky130_fd_pr__nfet_01v8  W=1    L=1           ad=0.29   as=0.29   pd=2.58    ps=2.58     $ injector, tens of uA when on

* ---------------------------------------------------------------------------
* Mirror outputs
* ---------------------------------------------------------------------------

XMP3  vbn   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  W=40   L=2    nf=4   ad=11.6   as=11.6   pd=82.32   ps=82.32    $ 10 uA copy of MP1
XMN3  vbn   vbn   vss   vss   sky130_fd_pr__nfet_01v8  W=5    L=1           ad=1.45   as=1.45   pd=10.58   ps=10.58    $ unit NMOS source device

XMN4  vbp   ng    vss   vss   sky130_fd_pr__nfet_01v8  W=20   L=2    nf=2   ad=5.8    as=5.8    pd=41.16   ps=41.16    $ 10 uA copy of MN1
XMP4  vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  W=20   L=1           ad=5.8    as=5.8    pd=40.58   ps=40.58    $ unit PMOS source device

XC1   vbn   vss               sky130_fd_pr__cap_mim_m3_1  W=30 L=30                                                      $ 1.8 pF, holds vbn while loads slew
XC2   vdd   vbp               sky130_fd_pr__cap_mim_m3_1  W=30 L=30                                                      $ 1.8 pF, holds vbp while loads slew

* ---------------------------------------------------------------------------
* Cascode outputs
* ---------------------------------------------------------------------------

* The replica diodes are short and narrow on purpose. Their Vgs exceeds that of
* a cascode at convention density by a term that falls with temperature, which
* cancels most of the rise of the PTAT drop across R2 and R3.
XMP5  vbnc  pg    vdd   vdd   sky130_fd_pr__pfet_01v8  W=20   L=2    nf=2   ad=5.8    as=5.8    pd=41.16   ps=41.16    $ 5 uA copy of MP1
XMN5  vbnc  vbnc  ns    vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.18        ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ 12 uA/um, flat headroom
XR2   ns    vss   vss         sky130_fd_pr__res_high_po_0p35  L=35                                                      $ 36 kohm, 0.18 V at 5 uA

XMN6  vbpc  ng    vss   vss   sky130_fd_pr__nfet_01v8  W=10   L=2           ad=2.9    as=2.9    pd=20.58   ps=20.58    $ 5 uA copy of MN1
XMP6  vbpc  vbpc  ps    vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=0.15        ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ 12 uA/um, least headroom spread
XR3   vdd   ps    vss         sky130_fd_pr__res_high_po_0p35  L=68                                                      $ 68 kohm, 0.34 V at 5 uA

.ends
