* ---------------------------------------------------------------------------
* bias.spice    Beta-multiplier bias with cascode outputs
* ---------------------------------------------------------------------------

.subckt bias vdd vss pd vbn vbp vbnc vbpc pdb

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
* MS1 takes its gate from pd, so the pull-up carries no current in
* power-down.
XMS1  pu    pd    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=20          ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ weak pull-up, 0.27 uA at tt with MS4
XMS4  su    vss   pu    vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=20          ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ halves MS1 current, L=20 is the bin limit
XMS2  su    ng    vss   vss   sky130_fd_pr__nfet_01v8  W=20   L=2    nf=2   ad=5.8    as=5.8    pd=41.16   ps=41.16    $ full copy of MN1, 15x the pull-up at worst
XMS3  pg    su    vss   vss   sky130_fd_pr__nfet_01v8  W=1    L=1           ad=0.29   as=0.29   pd=2.58    ps=2.58     $ injector, tens of uA when on

* ---------------------------------------------------------------------------
* Mirror outputs
* ---------------------------------------------------------------------------

* The NMOS tails pull vbn down through their gate-drain capacitance when the
* input leaves the NMOS pairs' range, and the line recovers at C1 over the
* diode's gm. The diode runs at 40 uA to recover four times faster than a
* unit source at the same density.
XMP3  vbn   pg    vdd   vdd   sky130_fd_pr__pfet_01v8  W=160  L=2    nf=16  ad=46.4   as=46.4   pd=329.28  ps=329.28   $ 40 uA, four copies of MP1
XMN3  vbn   vbn   vss   vss   sky130_fd_pr__nfet_01v8  W=20   L=1    nf=4   ad=5.8    as=5.8    pd=42.32   ps=42.32    $ four unit NMOS source devices

XMN4  vbp   ng    vss   vss   sky130_fd_pr__nfet_01v8  W=20   L=2    nf=2   ad=5.8    as=5.8    pd=41.16   ps=41.16    $ 10 uA copy of MN1
XMP4  vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  W=20   L=1           ad=5.8    as=5.8    pd=40.58   ps=40.58    $ unit PMOS source device

XC1   vbn   vss               sky130_fd_pr__cap_mim_m3_1  W=70 L=70                                                      $ about 10 pF, holds vbn against the tails' kick
XC2   vdd   vbp               sky130_fd_pr__cap_mim_m3_1  W=30 L=30                                                      $ 1.8 pF, holds vbp while loads slew

* ---------------------------------------------------------------------------
* Cascode outputs
* ---------------------------------------------------------------------------

* Each cascode bias takes its drop from copies of the mirror device it guards.
* A diode copy at the mirror's density drives the gate of a second copy run at
* about 0.85 of that density, which settles in triode at a drain voltage that
* follows the mirror's saturation voltage over corners. The cascode copy above
* it is denser than the real cascode, so the fold node sits that much further
* from the rail than the triode copy's drain. Keep the copies' densities tied
* to XMNL, XCNL, XMPL and XCPL when those are resized.

XMP5   vbnc      pg        vdd       vdd       sky130_fd_pr__pfet_01v8       W=20    L=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16  $ 5 uA copy of MP1
XMN5   vbnc      vbnc      triode_n  vss       sky130_fd_pr__nfet_01v8       W=1     L=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58   $ XCNL at twice its density
XMN7   triode_n  mirror_n  vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=6.5   L=1            ad=1.885   as=1.885   pd=13.58   ps=13.58  $ XMNL copy at 0.85 of its density, triode
XMP7   mirror_n  pg        vdd       vdd       sky130_fd_pr__pfet_01v8       W=20    L=2     nf=2   ad=5.8     as=5.8     pd=41.16   ps=41.16  $ 5 uA copy of MP1
XMN8   mirror_n  mirror_n  vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=5.5   L=1            ad=1.595   as=1.595   pd=11.58   ps=11.58  $ XMNL copy at its density

XMN6   vbpc      ng        vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=2            ad=2.9     as=2.9     pd=20.58   ps=20.58  $ 5 uA copy of MN1
XMP6   vbpc      vbpc      triode_p  vdd       sky130_fd_pr__pfet_01v8_lvt   W=5.4   L=0.5          ad=1.566   as=1.566   pd=11.38   ps=11.38  $ XCPL at 2.9 times its density
XMP8   triode_p  mirror_p  vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=8.5   L=0.8          ad=2.465   as=2.465   pd=17.58   ps=17.58  $ XMPL copy at 0.87 of its density, triode
XMN9   mirror_p  ng        vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=2            ad=2.9     as=2.9     pd=20.58   ps=20.58  $ 5 uA copy of MN1
XMP9   mirror_p  mirror_p  vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=7.4   L=0.8          ad=2.146   as=2.146   pd=15.38   ps=15.38  $ XMPL copy at its density

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------

XPDP   pdb       pd        vdd       vdd       sky130_fd_pr__pfet_01v8       W=1     L=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58   $ inverter, W=1 for a fast edge on five PMOS gates
XPDN   pdb       pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ inverter, minimum device

XOFPG  pg        pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ core PMOS gates off, minimum for leakage
XOFNG  ng        pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ core NMOS gates off, minimum for leakage
XOFSU  su        pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ injector off, sees only the start-up node
XOFBN  vbn       pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ minimum for leakage
XOFNC  vbnc      pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ minimum for leakage on a 5 uA branch
XOFBP  vbp       pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ minimum for leakage
XOFPC  vbpc      pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ minimum for leakage on a 5 uA branch

.ends
