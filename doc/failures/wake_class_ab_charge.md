# Class-AB bias charge through a short power-down

## 1 Failure

The wake bench raises pd again 0.5 us after the first wake-up settles, holds it for 0.5 us and releases it. In the first cut of the power-down only gate_p and gate_n were parked in the output stage, and the class-AB bias nodes ab_n and ab_p were left to their stacks.

After the second release the output, which had to go from the line's rest at VDD/2 back down to 0.2 V, first rose towards vdd. The table below compares the two versions at tt, each from `signoff sim signoff/burvane.toml wake --corner tt` with C1 at W=60 L=60 in the working copy, first without the two new switches and then with them.

| figure | ab_n and ab_p floating | ab_n and ab_p parked |
|---|---|---|
| greatest output, second wake-up (out_max_second_v) | 1.374 V | 0.939 V |
| excursion beyond rest and final, second wake-up | 279 mV | 44 mV |
| settle_second_us | 0.613 us | 0.627 us |

The first wake-up, which starts from the power-down operating point, settled in 0.661 us in both versions.

## 2 Cause

In normal operation ab_n sits about 1.25 V above vss at tt, set by XSNB through the diodes XSN2 and XSN1. In power-down XSNB is off, and ab_n can discharge only through those two diodes, which are in weak inversion once it falls below their thresholds. If ab_n still holds its charge after 0.5 us, the class-AB NMOS XABN conducts as soon as the gate switches let go and pulls gate_p down towards gate_n, which turns the output PMOS on before the loop has any bias. A power-down from the operating point, where ab_n starts near vss, cannot show it. ab_n was not saved in these runs, so the cause rests on the fix, which removes the excursion and leaves the first wake-up unchanged.

## 3 Fix

The output stage now parks ab_n at vss (XOFAN, gate on pd) and ab_p at vdd (XOFAP, gate on pdb), both minimum-length 1.8 V devices of minimum width. Both class-AB devices and both nulling devices are then off in power-down whatever the length of the previous wake-up. The leakage bench counts the two switches against the 20 uA of XSNB and XSPB, and at ff_hot they leak 0.02 nA and 2.1 nA, 0.0001% and 0.007% of those branches (`signoff sim signoff/burvane.toml leak --corner ff_hot`).

## 4 Figures after the fix

The table below gives the second wake-up of the fixed design, each from `signoff sim signoff/burvane.toml wake --corner CORNER` on the committed netlists.

| figure | tt | ss_cold | ff_hot | ss_cold_rc_low |
|---|---|---|---|---|
| settle_second_us | 0.724 us | 0.967 us | 0.427 us | 0.828 us |
| out_min_second_v | 0.172 V | 0.158 V | 0.206 V | 0.144 V |
| out_max_second_v | 0.940 V | 0.858 V | 1.153 V | 0.863 V |
| second_gap_us | 0.500 us | 0.500 us | 0.500 us | 0.499 us |

At ff_hot the second wake-up still rises 116 mV above the line's rest before it falls, against 70 mV for the first wake-up there. That difference has not been traced.
