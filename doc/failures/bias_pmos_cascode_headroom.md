# PMOS cascode headroom of the bias block

## 1 Failure

The cascode bias was first made by the plain resistor method. A replica diode at the density of the cascode (nfet_01v8 W=2.5 L=0.5 or pfet_01v8 W=10 L=0.5 at 5 uA) sits on a res_high_po drop of 0.25 V. The drop is the PTAT reference current times a resistor of the same kind as the core resistor, so it tracks the resistor corners but follows absolute temperature. Between -40 C and 100 C that is a ratio of 1.6, while the 0.2 V to 0.3 V window of the cascoded device allows 1.5. The bias bench (signoff sim, bench bias) gave the headroom below, measured on the loads of the bench.

| corner  | NMOS headroom | PMOS headroom |
|---------|---------------|---------------|
| tt      | 0.227 V       | 0.267 V       |
| ss_cold | 0.173 V       | 0.192 V       |
| ff_hot  | 0.290 V       | 0.345 V       |

## 2 Fix

The replica diodes were made short and narrow (W=0.42, L=0.18 for the NMOS, L=0.15 for the PMOS), at about six to twenty-five times the convention current density. Their Vgs then exceeds that of the cascode by a term that falls with temperature, and a smaller drop resistor makes up the rest. Operating-point sweeps of replica width, length and resistor length at the three corners gave the sizes in the block. The NMOS headroom is now 0.242 V to 0.258 V across the corners.

## 3 Open point

The PMOS replica could not be made flat in the same way. Every replica width and length swept (W from 0.42 to 10, L from 0.15 to 2) kept the ratio of ff_hot to ss_cold headroom between 1.55 and 1.7. The resistor is therefore set so that ss_cold keeps 0.2 V, because a cascoded source that leaves saturation loses its output impedance, while extra headroom only costs swing. The PMOS headroom is 0.209 V at ss_cold, 0.269 V at tt and 0.336 V at ff_hot, which misses the 0.3 V upper bound by 36 mV at ff_hot, where the supply is 1.98 V. A flat PMOS cascode bias needs a current with a falling temperature coefficient in the PMOS replica leg, which this block does not yet have.

## 4 Replacement

The resistor method was dropped for rule 7.1 of the plan. Both cascode biases now take their drop from copies of the mirror device they guard, a diode copy at the mirror's density driving a copy at about 0.85 of that density in triode, with a denser cascode copy above it. The fold nodes follow the mirror devices' saturation voltage rather than a fixed drop. The headroom bench gives a least margin of 47 mV at tt and 58 mV at ss_cold (signoff sim signoff/burvane.toml headroom, commit e72fb4d). At ff_hot the top mirror sits at its edge and the right-branch PMOS cascode fails, for the reason given in the note on the right-branch headroom.
