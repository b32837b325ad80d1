# Input stage: control tail equal to the stolen tail

## 1 Failure

Each control pair takes the whole tail current of main pair B of the other type (PMOS pair B near VDD, NMOS pair B near ground). With the control tail exactly equal to the stolen tail (NMOS control tail W=30, PMOS control tail W=120, both L=1), pair B keeps conducting where it should be off. The table below gives the current left in each stolen pair, out of 60 uA, with the final main and control pair sizes. It comes from a DC sweep of the same netlist and fixtures, run outside the project, that reads the device currents.

| corner | common mode | PMOS pair B | NMOS pair B |
|---|---|---|---|
| tt | 0.9 V | 1.1 uA | 0.05 uA |
| tt | 1.5 V | 0 | 8.5 uA |
| ff_hot | 1.8 V | 0 | 4.7 uA |

With these tails, the input_dc bench (signoff sim signoff/burvane.toml input_dc) gave a gm spread of 5.76% at tt, 5.97% at ss_cold and 10.92% at ff_hot.

## 2 Cause

The stolen tail node lies between two current sources, the main pair B tail and the control pair's tail. The regular tail devices at L=1 change their current with drain voltage, and the two sit at different drain voltages, so one is always a few percent stronger. Where the stolen tail is the stronger one, the difference flows in pair B, whose gm then depends on the tails' output resistance and mismatch. The low spread at tt and ss_cold comes from that residual current, which fills the gm dip at the end of each transition and cannot be relied on.

## 3 Fix

Each control tail is 1.05 of the tail it steals (NMOS W=31.5, PMOS W=126), which turns pair B fully off at every corner. The review's limit of 1.1 I_T is kept. A tail at 1.1 I_T also turns pair B off but deepens the gm dip after each transition. With the control pairs sized as committed, the spread at 1.1 is 12.7% at every corner, and at 1.05 it is 9.41% at tt, 9.12% at ss_cold and 10.30% at ff_hot.
