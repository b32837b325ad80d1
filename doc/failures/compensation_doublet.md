# Compensation: loop phase margin against settling

## 1 Failure

The phase margin at VDD - 0.2 V, where only the NMOS pairs conduct and half the signal passes the top mirror, was the weakest of the three common modes (54.7 deg at tt with Miller capacitors of 1.2 pF and nulling resistors of res_high_po_0p69 L=1.4). Longer nulling resistors raised the loop bench's phase margin at every corner (84/77/66 deg at tt with 1.46 pF and L=2), but the settle bench then took 59.6 ns at ss_cold, against 53.9 ns with L=1.

## 2 Cause

A longer nulling resistor moves the left-half-plane zero down towards the unity-gain frequency. The loop gain then looks better at its crossover, but the zero and the pole it pairs with form a doublet whose slow tail dominates settling to 1 mV. The top mirror's input node (about 1.7 pF of gate and 1.9 mS) adds a second doublet near 180 MHz at high common mode.

## 3 Fix

The compensation was chosen on the settle bench, with the loop bench as a check: 1.35 pF to each output gate (cap_mim_m3_1 26 um by 26 um) and res_high_po_0p69 L=1. The table below gives the trade that was simulated at ss_cold (settle) and tt (phase margin at VDD - 0.2 V).

| Miller capacitor | nulling resistor L | rise / fall at ss_cold | phase margin at VDD - 0.2 V, tt |
|---|---|---|---|
| 1.46 pF | 1.0 um | 53.9 / 55.2 ns | 61 deg |
| 1.46 pF | 2.0 um | 59.6 / 59.5 ns | 66 deg |
| 1.35 pF | 1.0 um | 50.5 / 50.0 ns | 57 deg |
| 1.24 pF | 1.0 um | 48.8 / 45.7 ns | 54 deg |
