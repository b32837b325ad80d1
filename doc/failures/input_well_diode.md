# Input stage: p-well diode breaks the operating point

## 1 Failure

The NMOS control pair sits in deep n-well, and its isolated p-well is tied to the pair's common source (tail_nc). The p-well to deep n-well junction was first modelled with the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (area 300 um2, perimeter 70 um), anode on tail_nc and cathode on vdd. With that diode in place, ngspice settles on operating points that do not satisfy KCL at tail_nc. In an operating point at tt with the common mode at 1.0 V and an earlier sizing, the control pair delivered 51.8 uA into tail_nc while its tail drew 66.0 uA from it, and the diode itself carried 1.3 pA. The control pair then stole too little of the PMOS pair B tail, and the gm curve moved.

## 2 Cause

The diode's series resistance comes from the kit's rs parameter and sits between the anode and an internal node. With the project's scale it is near zero: in a one-diode test deck the same diode forward-biased at 1.5 V carries about 2e7 A. The resulting conductance on tail_nc is so large that a KCL error of microamps changes the node voltages by far less than the convergence tolerance. The pd2nw (n-well) and ps2dn (deep n-well) diodes have the same resistance, but it sits on their anode, which is vss, so it does no harm there.

## 3 Evidence

The table below gives the gm spread of the final sizing from signoff sim signoff/burvane.toml input_dc at each corner, with the junction modelled three ways. A 0 V source in series with the diode makes its current an unknown of the solution, and the figures then agree with the capacitor.

| p-well junction | tt | ss_cold | ff_hot |
|---|---|---|---|
| pw2dn diode on tail_nc | 8.82% | 8.70% | 9.85% |
| pw2dn diode through a 0 V source (run outside the project) | 9.41% | 9.12% | 10.30% |
| 100 fF capacitor (as committed) | 9.41% | 9.12% | 10.30% |

## 4 Fix

The junction is modelled by a plain 100 fF capacitor from tail_nc to vdd, marked as an estimate. The value is what the pw2dn diode gives at 1 V reverse bias for 300 um2 and 70 um. The deep n-well to substrate and the n-well to substrate junctions keep the kit's diodes. A 0 V source in the cell would keep the kit's diode, but it is an ideal source in the IP and is not used. The capacitor goes when the stage is drawn and the extracted junctions replace it.
