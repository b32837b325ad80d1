# PMOS input pairs leave saturation near 0 V at ff_hot

## 1 Failure

The gm bench gives a spread of 92.7% at ff_hot, with GM falling to 0.69 mS at a common mode of 0 V, and 15.5% at ss_cold (signoff sim signoff/burvane.toml gm, each corner). The input_dc block bench, whose fold nodes are held at 0.25 V by sources, gives 10.3% at ff_hot.

## 2 Cause

At ff_hot the PMOS main pairs need only 0.33 V of source-gate voltage at their current, so at a common mode of 0 V their common source sits at 0.33 V. In the buffer the summing stage holds the bottom fold nodes at 0.28 V (the NMOS cascodes at the density of the bias convention), which leaves the pairs 0.05 V of drain-source voltage. They work in triode and lose about half their gm. At ss_cold the minimum sits at 0.66 V, at the end of the lower transition, where the control pair has taken the PMOS pair B tail before NMOS pair A is fully on.

## 3 Open point

The bottom fold nodes must sit lower at ff_hot (a cascode bias that tracks the PMOS pairs' gate drive), or the PMOS pairs need more gate drive there. The gm_spread row stays in signoff/pending with its measured values.
