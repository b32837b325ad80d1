# Model bench: phase margin without the excess phase

## 1 Failure

The first model held only the poles and the zero of the two-stage Miller loop. Its phase margin came out at 88 deg to 101 deg against 56 deg to 85 deg on the transistors, and it settled later than the transistors on every step. The settling error was 15.5% at tt, 13.5% at ss_cold, 13.3% at ff_hot and 12.9% at ss_cold_rc_low (signoff sim signoff/burvane.toml model at each corner, before the power-down pin). The row was met, but with little margin and for the wrong reason.

## 2 Cause

The loop gains of the model and the transistors agree within 0.7 dB from 100 kHz to 30 MHz. Above that the transistors lose phase quickly (8 deg to 20 deg more than the model at 31.6 MHz, 30 deg to 58 deg at 100 MHz at tt), from the fold nodes, the mirror input nodes and the output pair. The model had none of these, so its loop was overdamped.

## 3 Fix

One pole on the first-stage current stands for that phase. Its time constant is fitted at 50 MHz from the held-output run, from the phase of the measured gate admittance against the one the other parameters predict, plus the phase of the output pair's transconductance. It comes to 0.69 ns at tt. The settling error is then 9.5% at tt, 8.1% at ss_cold, 6.2% at ff_hot and 10.3% at ss_cold_rc_low (signoff sim signoff/burvane.toml model at each corner). The phase margin at VDD - 0.2 V still stays above the transistors', as section 5 of the Burvane behavioural model records.
