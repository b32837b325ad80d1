# Parked output leakage at fs, 1.98 V, 100 C

## 1 Failure

`make crossings` on commit 7b0a29a ran the wake bench at the nine crossings with the input stage extracted. At fs with 1.98 V and 100 C the parked output puts 16.6 uA into the line (row pd_output_current, at most 8 uA) and the supply draws 19.6 uA in power-down (row pd_supply_current, at most 10 uA). The 10 kohm line then rests about 166 mV from VDD/2. Every other crossing and every sign-off corner meets both rows, the highest being 6.79 uA and 5.33 uA at ff_hot (`make results` on 307f151).

## 2 Cause

In power-down gate_p is parked at vdd, so the LVT output PMOS XOP (W=280 L=0.5) sits at zero gate drive. Its subthreshold current at zero gate drive rises steeply with temperature and is largest with fast PMOS devices, so fs at 1.98 V and 100 C gives about three times the ff_hot leakage. Both limits were set at about 1.5 times the ff_hot figures, before the crossings were run.

## 3 Fix

None yet. A gate parked beyond vdd would need a supply the buffer does not have, and a series switch in the output PMOS's source would take headroom from the VDD - 0.2 V rows. The case stands in signoff/pending as crossing_pd_leakage with its figures, and the limits are left as they were set.
