* ---------------------------------------------------------------------------
* output_stage.spice    Class-AB common-source output with Miller compensation
* ---------------------------------------------------------------------------

.subckt output_stage vdd vss pd pdb vbn vbp gate_p gate_n out

* ---------------------------------------------------------------------------
* Output pair
* ---------------------------------------------------------------------------

* XOP stays at L=0.5 um because at 0.45 um its leakage in power-down exceeds
* the parked-output limit at ff_hot. XON has no such bound and is shorter,
* which trims the gate capacitance behind the output pole.
XOP    out       gate_p    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=400   L=0.5   nf=20  ad=58      as=63.8    pd=405.8   ps=446.38  $ Vdsat 0.151 V at tt with the output at VDD - 0.2 V
XON    out       gate_n    vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=216   L=0.45  nf=24  ad=31.32   as=33.93   pd=222.96  ps=241.54  $ Vdsat under 0.13 V at ff_hot

* ---------------------------------------------------------------------------
* Floating class-AB control
* ---------------------------------------------------------------------------

* Both devices see gate_p - gate_n, 0.26 V at ss_cold_rc_low and 1.13 V at
* ff_hot, while their diode copies stay between 0.38 V and 0.75 V. The
* lengths keep the copy error from that difference near 10%.
XABN   gate_p    ab_n      gate_n    vss       sky130_fd_pr__nfet_01v8_lvt   W=32    L=0.8   nf=2   ad=4.64    as=9.28    pd=32.58   ps=65.16   $ half of I_F
XABP   gate_n    ab_p      gate_p    gate_p    sky130_fd_pr__pfet_01v8_lvt   W=240   L=1.25  nf=12  ad=34.8    as=40.6    pd=243.48  ps=284.06  $ half of I_F, own well, wide for the XSPB headroom at ss_cold

* ---------------------------------------------------------------------------
* Class-AB bias stacks
* ---------------------------------------------------------------------------

* Each stack copies an output device and its class-AB device, so the
* translinear loop sets I_Q when the class-AB branch carries I_F. The widths
* of XSN1 and XSP1 set I_Q and also how XABP and XABN share I_F at mid-scale.
XSNB   ab_n      vbp       vdd       vdd       sky130_fd_pr__pfet_01v8       W=40    L=1     nf=2   ad=5.8     as=11.6    pd=40.58   ps=81.16   $ 20 uA, two unit sources
XSN2   ab_n      ab_n      stack_n   vss       sky130_fd_pr__nfet_01v8_lvt   W=10.56 L=0.8          ad=3.0624  as=3.0624  pd=21.7     ps=21.7    $ XABN at one third of its width
XSN1   stack_n   stack_n   vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=8.4   L=0.45         ad=2.436   as=2.436   pd=17.38   ps=17.38   $ XON copy, a diode within 8% of XON at mid-scale

XSPB   ab_p      vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=1            ad=2.9     as=2.9     pd=20.58   ps=20.58   $ 20 uA, two unit sources
XSP2   ab_p      ab_p      copy_p    copy_p    sky130_fd_pr__pfet_01v8_lvt   W=80    L=1.25  nf=4   ad=11.6    as=17.4    pd=81.16   ps=121.74  $ XABP at one third of its width, own well
XSP1   drain_p   copy_p    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=17.6  L=0.5   nf=2   ad=2.552   as=5.104   pd=18.18   ps=36.36   $ XOP copy, drain held at vmid
XSPS   drain_p   vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=1            ad=2.9     as=2.9     pd=20.58   ps=20.58   $ 20 uA

* ---------------------------------------------------------------------------
* Servo of the output PMOS copy
* ---------------------------------------------------------------------------

* As a diode, XSP1 sat at 0.37 V against 1.07 V for XOP at ff_hot and read
* about 30% low. The servo drives copy_p until drain_p sits at vmid, the
* output's mid-scale level, and also sources the current of XSP2, which
* hangs from copy_p so that the class-AB loop still reads VSG(XSP1). The
* 1:3 mirror balances the pair with both unit sources at 20 uA.

* mid-scale reference
* The divider opens at its top, so that vmid, drain_p and XCSD park at vss.
* Parked at vdd, XCSD took about 0.4 us to discharge through XSPS at wake-up.
XOFRM  mid_top   pd        vdd       vdd       sky130_fd_pr__pfet_01v8       W=1     L=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58    $ opens the divider in power-down
XRM1   mid_top   vmid      vss                 sky130_fd_pr__res_high_po_0p35 L=200                                              $ vdd/2 at about 5 uA
XRM2   vmid      vss       vss                 sky130_fd_pr__res_high_po_0p35 L=200

* error amplifier
XSV1   servo_m   drain_p   servo_t   vss       sky130_fd_pr__nfet_01v8_lvt   W=10    L=1     nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16
XSV2   copy_p    vmid      servo_t   vss       sky130_fd_pr__nfet_01v8_lvt   W=10    L=1     nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16
XSVT   servo_t   vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=1            ad=2.9     as=2.9     pd=20.58   ps=20.58   $ 20 uA
XSV3   servo_m   servo_m   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=10    L=0.5   nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16   $ short, so the mirror pole sits far above the crossover
XSV4   copy_p    servo_m   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=30    L=0.5   nf=2   ad=4.35    as=8.7     pd=30.58   ps=61.16   $ three times XSV3

* loop compensation
* The dominant pole is XCSV on copy_p. XRSV and XCSD put a zero near 4 MHz
* and hold drain_p at a low impedance above it, which gives 64 deg to 68 deg
* at a crossover of 16 MHz to 24 MHz. A resistor from drain_p straight to
* vmid would carry the pair's offset into the divider and move vmid.
XCSV   vdd       copy_p                        sky130_fd_pr__cap_mim_m3_1    W=35    L=35                                        $ 2.45 pF
XRSV   drain_p   damp_p    vss                 sky130_fd_pr__res_high_po_0p69 L=10                                               $ 5.2 kohm
XCSD   damp_p    vss                           sky130_fd_pr__cap_mim_m3_1    W=64    L=64                                        $ 8.2 pF

* ---------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------

* Each nulling resistor is an LVT device in triode with its gate on the
* class-AB bias, so it follows 1/gm of the output pair over process,
* temperature and bias current instead of the poly corner, and the zero stays
* in the left half plane near the UGF. The device turns off when its output
* gate is driven to a rail, so a poly resistor in parallel holds the zero.
* A larger capacitor slows the settling at ss_cold, and a smaller one takes
* the output pole under 2 UGF at ss_cold_rc_low.
XCCP   out       comp_p                        sky130_fd_pr__cap_mim_m3_1    W=26.4  L=26.4                                      $ 1.39 pF
XRZP   comp_p    ab_p      gate_p    gate_p    sky130_fd_pr__pfet_01v8_lvt   W=50    L=0.5   nf=2   ad=7.25    as=14.5    pd=50.58   ps=101.16
XRBP   comp_p    gate_p    vss                 sky130_fd_pr__res_high_po_0p69 L=10                                               $ 5.2 kohm
XCCN   out       comp_n                        sky130_fd_pr__cap_mim_m3_1    W=26.4  L=26.4                                      $ 1.39 pF
XRZN   comp_n    ab_n      gate_n    vss       sky130_fd_pr__nfet_01v8_lvt   W=28    L=0.5   nf=2   ad=4.06    as=8.12    pd=28.58   ps=57.16
XRBN   comp_n    gate_n    vss                 sky130_fd_pr__res_high_po_0p69 L=10                                               $ 5.2 kohm

* ---------------------------------------------------------------------------
* Output gate clamps
* ---------------------------------------------------------------------------

* With the input on a rail the output device works in triode and the loop
* drives its gate as far as the first stage reaches, from where it must
* return before the output can leave the rail. Each clamp holds its gate
* 0.17 V to 0.27 V beyond its mid-scale level at tt (gate_n at 0.73 V
* against 0.56 V, gate_p at 1.01 V against 1.28 V). The reference is a diode
* copy of the output device at its quiescent density and 10 uA, offset by
* 10 uA in 12 kohm for gate_n and 18 kohm for gate_p, a drop that follows
* the bias current's n Ut ln(K) / R and so grows with temperature. The
* larger drop lets XOP hold the output within 25 mV of vdd at ss, 1.98 V,
* 100 C, where the stage's gm at VDD is read with the output that far from
* the input. A pair of the other type compares the gate with the
* reference. In normal operation the pair's gate-side device
* carries most of the tail, and the 100 kohm resistor takes the 1 uA to
* 3 uA that the other side carries, so the mirror and the clamp device stay
* within tens of nanoamperes and no conducting device leaves saturation.
* Past the reference the tail moves across and the mirror draws up to five
* times the tail less the resistor's share, about 75 uA at tt, against the
* 8 uA to 35 uA that the first stage pushes into the gate with the input
* on a rail.
* The resistor also empties the mirror within nanoseconds of the release.
* Without the offset the clamps conduct in normal operation, and a clamp set
* lower holds the opposite gate back when the output leaves a rail.
XKN1   diode_n   diode_n   vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=5     L=0.45         ad=1.45    as=1.45    pd=10.58   ps=10.58   $ XON's quiescent density at 10 uA
XRKN1  ref_n     diode_n   vss                 sky130_fd_pr__res_high_po_0p35 L=10.7                                             $ 12 kohm, 0.12 V over the copy at tt
XKN2   ref_n     vbp       vdd       vdd       sky130_fd_pr__pfet_01v8       W=20    L=1            ad=5.8     as=5.8     pd=40.58   ps=40.58   $ 10 uA, one unit source
XKN3   vss       gate_n    tail_kn   tail_kn   sky130_fd_pr__pfet_01v8_lvt   W=20    L=0.5   nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16   $ carries the tail in normal operation, well on the tail
XKN4   mirror_n  ref_n     tail_kn   tail_kn   sky130_fd_pr__pfet_01v8_lvt   W=20    L=0.5   nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16   $ matched to XKN3, well shared with it on the tail
XKN5   tail_kn   vbp       vdd       vdd       sky130_fd_pr__pfet_01v8       W=40    L=1     nf=2   ad=5.8     as=11.6    pd=40.58   ps=81.16   $ 20 uA, two unit sources
XKN6   mirror_n  mirror_n  vss       vss       sky130_fd_pr__nfet_01v8       W=2     L=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58
XKN7   gate_n    mirror_n  vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=0.5   nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16   $ five times XKN6
XRKN2  mirror_n  vss       vss                 sky130_fd_pr__res_high_po_0p35 L=89                                               $ 100 kohm, takes the first 5 uA

XKP1   diode_p   diode_p   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=10    L=0.5   nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16   $ XOP's quiescent density at 10 uA
XRKP1  diode_p   ref_p     vss                 sky130_fd_pr__res_high_po_0p35 L=16.1                                             $ 18 kohm, 0.18 V under the copy at tt
XKP2   ref_p     vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=5     L=1            ad=1.45    as=1.45    pd=10.58   ps=10.58   $ 10 uA, one unit source
XKP3   vdd       gate_p    tail_kp   vss       sky130_fd_pr__nfet_01v8_lvt   W=10    L=0.5   nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16   $ carries the tail in normal operation
XKP4   mirror_p  ref_p     tail_kp   vss       sky130_fd_pr__nfet_01v8_lvt   W=10    L=0.5   nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16   $ matched to XKP3
XKP5   tail_kp   vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=1            ad=2.9     as=2.9     pd=20.58   ps=20.58   $ 20 uA, two unit sources
XKP6   mirror_p  mirror_p  vdd       vdd       sky130_fd_pr__pfet_01v8       W=4     L=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58
XKP7   gate_p    mirror_p  vdd       vdd       sky130_fd_pr__pfet_01v8       W=20    L=0.5   nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16   $ five times XKP6
XRKP2  vdd       mirror_p  vss                 sky130_fd_pr__res_high_po_0p35 L=89                                               $ 100 kohm, takes the first 5 uA

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------

XOFGP  gate_p    pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=4     L=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58    $ holds gate_p 3 mV from vdd at fs, 1.98 V, 100 C
XOFGN  gate_n    pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ output NMOS off, minimum for leakage

* The class-AB bias nodes are parked too. Left floating, ab_n can keep its charge
* through a short power-down, and XABN then pulls gate_p down as soon as the
* gate switches let go, driving the line towards vdd.
XOFAN  ab_n      pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ XABN and XRZN off, minimum for leakage
XOFAP  ab_p      pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ XABP and XRZP off, minimum for leakage
XOFCP  copy_p    pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ XSP1 off, minimum for leakage
XOFDP  drain_p   pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ servo input and XCSD low, as vmid is

* ---------------------------------------------------------------------------
* Estimated wire load
* ---------------------------------------------------------------------------

CWAN  ab_n     vss  5f
CWAP  ab_p     vss  5f
CWCO  copy_p   vss  5f
CWDP  drain_p  vss  5f
CWCP  comp_p   vss  10f
CWCN  comp_n   vss  10f
CWOT  out      vss  30f
CWRN  ref_n    vss  5f
CWDN  diode_n  vss  5f
CWTN  tail_kn  vss  5f
CWMN  mirror_n vss  5f
CWRP  ref_p    vss  5f
CWDP2 diode_p  vss  5f
CWTP  tail_kp  vss  5f
CWMP  mirror_p vss  5f

.ends output_stage
