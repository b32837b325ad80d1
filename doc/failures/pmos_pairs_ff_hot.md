# PMOS input pairs leave saturation near 0 V at ff_hot

## 1 Failure

The gm bench gave a spread of 92.7% at ff_hot in the first cut, with GM falling to 0.69 mS at a common mode of 0 V, and 15.5% at ss_cold (signoff sim signoff/burvane.toml gm, each corner). At fs with 1.98 V and 100 C the review found 564%.

## 2 Cause

At ff_hot the PMOS main pairs need only 0.33 V of source-gate voltage at their current, so at a common mode of 0 V their common source sits at 0.33 V. The summing stage held the bottom fold nodes at 0.28 V to 0.38 V, set by a short, narrow replica diode on a resistor that tracks neither the cascode nor the pairs. The pairs had about 0.05 V of drain-source voltage, worked in triode and lost about half their gm.

## 3 Fix

The NMOS cascode bias now takes its drop from copies of the bottom mirror device. A diode copy at the mirror's density drives a second copy at 0.85 of that density, which settles in triode at a drain voltage that follows the mirror's saturation voltage. A cascode copy at twice the cascode's density stands on it. The bottom mirror devices were made wider and shorter (W=200 L=1, was W=80 L=2) so that their saturation voltage stays under 0.13 V at 100 C. The bottom fold nodes then sit at 0.13 V to 0.19 V at every corner and crossing. The table below gives the fold node and the least saturation margin of the PMOS main pairs with the input at 0 V, from an operating-point listing of the buffer at each corner (a scratch deck under build/, not committed).

| corner | fold node | pair margin, first cut | pair margin, now |
|---|---|---|---|
| tt | 0.16 V | 0.14 V | 0.26 V |
| ss_cold | 0.15 V | 0.33 V | 0.45 V |
| ff_hot | 0.17 V | -0.03 V | 0.07 V |
| fs, 1.98 V, 100 C | 0.19 V | -0.09 V | 0.01 V |

## 4 Result and open point

The gm spread is now 8.5% at tt, 14.6% at ss_cold and 21.4% at ff_hot (signoff sim signoff/burvane.toml gm, each corner, commit e72fb4d), and 33.4% at fs with 1.98 V and 100 C (scratch configuration with the crossing corners). The remaining minimum sits at exactly 0 V, where the pairs are saturated. There the output stays at the rail, the first stage has little gain at the hot corners (see the note on the right-branch headroom), and the loop holds a differential input of several millivolts, which unbalances the pairs. The gm_spread row stays in signoff/pending with that cause.
