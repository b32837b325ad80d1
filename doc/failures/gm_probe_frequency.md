# gm bench: probe frequency and fold-node swing

## 1 Failure

The first gm bench probed the open-loop buffer at 1 kHz, with the feedback wire closed at DC through 1 GH and inn held by 1 F. At tt it gave a spread of 294.6%, with GM falling to 0.27 mS near 0 V, where the input_dc block bench (fold nodes held by sources) gives about 1.05 mS.

## 2 Cause

At 1 kHz the output gates are high-impedance nodes of several hundred kohm. A cascode with such a load has an input impedance of about R_load / (gm ro), so each fold node swings by tens of kohm times the signal current. The output conductance of the PMOS pairs (L = 0.35 um) and of the bottom mirror then returns a large share of the signal current before it reaches the sense sources.

## 3 Fix

The probe runs at 1 MHz, where the Miller capacitors hold the output gates and the fold nodes sit at about 1/gm of the cascodes, as they do in closed loop near the unity-gain frequency. The spread at tt is then 10.4% (signoff sim signoff/burvane.toml gm --corner tt).
