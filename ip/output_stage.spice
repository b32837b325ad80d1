* ---------------------------------------------------------------------------
* output_stage.spice    Class-AB common-source output with Miller compensation
* ---------------------------------------------------------------------------

.subckt output_stage vdd vss pd pdb vbn vbp gate_p gate_n out

* ---------------------------------------------------------------------------
* Output pair
* ---------------------------------------------------------------------------

* I_Q of about 300 uA at tt and 450 uA at ff_hot keeps the output pole near
* 2 UGF with 5 pF and the gate capacitance.
XOP    out       gate_p    vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=280   L=0.5   nf=14  ad=40.6    as=46.4    pd=284.06  ps=324.64 $ half the first-cut width to raise its gate drive
XON    out       gate_n    vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=160   L=0.5   nf=16  ad=23.2    as=26.1    pd=164.64  ps=185.22 $ Vdsat under 0.15 V at 100 C, L for gain

* ---------------------------------------------------------------------------
* Floating class-AB control
* ---------------------------------------------------------------------------

XABN   gate_p    ab_n      gate_n    vss       sky130_fd_pr__nfet_01v8_lvt   W=20    L=0.5   nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16  $ half of I_F, LVT for the ss_cold stack
XABP   gate_n    ab_p      gate_p    gate_p    sky130_fd_pr__pfet_01v8_lvt   W=60    L=0.5   nf=4   ad=8.7     as=13.05   pd=61.16   ps=91.74  $ half of I_F, own well against body effect

* ---------------------------------------------------------------------------
* Class-AB bias stacks
* ---------------------------------------------------------------------------

* Each stack copies an output device and its class-AB device at 20 uA, so the
* translinear loop sets I_Q when the class-AB branch carries I_F.
XSNB   ab_n      vbp       vdd       vdd       sky130_fd_pr__pfet_01v8       W=40    L=1     nf=2   ad=5.8     as=11.6    pd=40.58   ps=81.16  $ 20 uA, two unit sources
XSN2   ab_n      ab_n      stack_n   vss       sky130_fd_pr__nfet_01v8_lvt   W=6.6   L=0.5          ad=1.914   as=1.914   pd=13.78   ps=13.78  $ XABN at one third of its current
XSN1   stack_n   stack_n   vss       vss       sky130_fd_pr__nfet_01v8_lvt   W=10.6  L=0.5          ad=3.074   as=3.074   pd=21.78   ps=21.78  $ XON scaled to 20 uA, trimmed for I_Q

XSPB   ab_p      vbn       vss       vss       sky130_fd_pr__nfet_01v8       W=10    L=1            ad=2.9     as=2.9     pd=20.58   ps=20.58  $ 20 uA, two unit sources
XSP2   ab_p      ab_p      stack_p   stack_p   sky130_fd_pr__pfet_01v8_lvt   W=20    L=0.5   nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16  $ XABP at one third of its current, own well
XSP1   stack_p   stack_p   vdd       vdd       sky130_fd_pr__pfet_01v8_lvt   W=19    L=0.5   nf=2   ad=2.755   as=5.51    pd=19.58   ps=39.16  $ XOP scaled to 20 uA, trimmed for I_Q

* ---------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------

* Each nulling resistor is an LVT device in triode with its gate on the
* class-AB bias, so it follows 1/gm of the output pair over process,
* temperature and bias current instead of the poly corner, and the zero stays
* in the left half plane near the UGF. The device turns off when its output
* gate is driven to a rail, so a poly resistor in parallel holds the zero.
XCCP   out       comp_p                        sky130_fd_pr__cap_mim_m3_1    W=25.4 L=25.4                                      $ 1.29 pF, UGF = GM / (2 pi 2.6 pF)
XRZP   comp_p    ab_p      gate_p    gate_p    sky130_fd_pr__pfet_01v8_lvt   W=46    L=0.5   nf=2   ad=6.67    as=13.34   pd=46.58   ps=93.16  $ 2 kohm at tt with the XABP gate drive
XRBP   comp_p    gate_p    vss                 sky130_fd_pr__res_high_po_0p69 L=10                                               $ 5.2 kohm
XCCN   out       comp_n                        sky130_fd_pr__cap_mim_m3_1    W=25.4 L=25.4                                      $ 1.29 pF, UGF = GM / (2 pi 2.6 pF)
XRZN   comp_n    ab_n      gate_n    vss       sky130_fd_pr__nfet_01v8_lvt   W=11.5  L=0.5   nf=2   ad=1.6675  as=3.335   pd=12.08   ps=24.16  $ 2 kohm at tt with the XABN gate drive
XRBN   comp_n    gate_n    vss                 sky130_fd_pr__res_high_po_0p69 L=10                                               $ 5.2 kohm

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------

XOFGP  gate_p    pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=4     L=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58    $ holds gate_p 3 mV from vdd at fs, 1.98 V, 100 C
XOFGN  gate_n    pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ output NMOS off, minimum for leakage

* The class-AB bias nodes are parked too. Left floating, ab_n can keep its charge
* through a short power-down, and XABN then pulls gate_p down as soon as the
* gate switches let go, driving the line towards vdd.
XOFAN  ab_n      pd        vss       vss       sky130_fd_pr__nfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ XABN and XRZN off, minimum for leakage
XOFAP  ab_p      pdb       vdd       vdd       sky130_fd_pr__pfet_01v8       W=0.42  L=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42   $ XABP and XRZP off, minimum for leakage

* ---------------------------------------------------------------------------
* Estimated wire load
* ---------------------------------------------------------------------------

CWAN  ab_n     vss  5f
CWAP  ab_p     vss  5f
CWCP  comp_p   vss  10f
CWCN  comp_n   vss  10f
CWOT  out      vss  30f

.ends output_stage
