# Parked output leakage at fs, 1.98 V, 100 C

## 1 Failure

`make crossings` on commit 7b0a29a ran the wake bench at the nine crossings with the input stage extracted. At fs with 1.98 V and 100 C the parked output puts 16.6 uA into the line (row pd_output_current, at most 8 uA) and the supply draws 19.6 uA in power-down (row pd_supply_current, at most 10 uA). The 10 kohm line then rests about 166 mV from VDD/2. Every other crossing and every sign-off corner meets both rows, the highest being 6.79 uA and 5.33 uA at ff_hot (`make results` on 307f151).

## 2 Cause

In power-down gate_p is parked at vdd by XOFGP, a minimum PMOS switch, and the LVT output PMOS XOP (W=280 L=0.5) then conducts only its subthreshold current. The wake bench's own operating point at fs with 1.98 V and 100 C (build/crossings/wake-fs_1v98_100) puts gate_p at 1.957 V, 23 mV below vdd, and the line 165.7 mV above VDD/2. At ff with 1.98 V, 100 C and passives high gate_p sits 10 mV below vdd and the line 53.3 mV above VDD/2, and at sf 1.98 V, 100 C gate_p is 0.1 mV below vdd and the line 0.2 mV off. The slow PMOS switch of the fs process holds gate_p less firmly against the leakage of the fast NMOS devices on that node, and XOP's current grows with its gate drive. Which devices pull gate_p down was not traced. Both limits were set at about 1.5 times the ff_hot figures, before the crossings were run.

## 3 Fix

XOFGP is now W=4 instead of W=0.42. The wake bench at fs with 1.98 V and 100 C (a scratch configuration that adds that corner to signoff/burvane.toml, /tmp/drv/pd1-wake-fs) puts gate_p 3.1 mV below vdd, within the 5 mV that rule 11 of the plan's section 11 asks. The line current falls from 16.6 uA to 12.4 uA and the supply current from 19.6 uA to 16.6 uA, both still over their limits. With its gate within 3 mV of its source, the rest is XOP's own subthreshold current at that corner, which no parking switch removes. At ff_hot the figures fall from 5.33 uA to 4.57 uA and from 6.79 uA to 6.27 uA (/tmp/drv/pd1-wake-ff_hot), the wake-up rows stay met at tt, ss_cold and ff_hot, and switch_leakage stays at 0.053% at ff_hot (/tmp/drv/pd1-leak-ff). The case stays in signoff/pending as crossing_pd_leakage with its figures, and the limits are left as they were set. A regular-Vt output PMOS, as in the output-drive attempts 1 and 3, would leak far less, but it was not kept (failure note Right-branch PMOS cascode in triode at ff_hot, section 7).
