# Right-branch PMOS cascode in triode at ff_hot

## 1 Failure

The loop bench gives a DC loop gain of 44.8 dB, 47.7 dB and 38.7 dB at common modes of 0.2 V, 0.9 V and VDD - 0.2 V at ff_hot, against 76.6 dB, 80.9 dB and 73.8 dB at tt (signoff sim signoff/burvane.toml loop, each corner). The follower error at ff_hot is 8.7 mV for the same reason.

## 2 Cause

The operating point at ff_hot (summing_op bench and a device listing of the same netlist) puts gate_p at 1.68 V on a 1.98 V supply. The LVT output PMOS carries about 570 uA there with a source-gate voltage of only 0.30 V, because its threshold is lowest at ff and 100 C. The top fold node sits at 1.70 V, set by vbpc, so the right-branch cascode (XCPR) has 0.06 V to 0.08 V across it and works in triode. Its gm ro falls from 47 at tt to 1, and the first stage loses about 35 dB. The plan's review had left this stack, about 0.3 V, undecided.

## 3 Attempts

Four changes were simulated on the loop bench at the three corners, with the input stage and the bias as committed and 1.46 pF Miller capacitors:

| change | DC gain at ff_hot, low/mid/high | cost |
|---|---|---|
| output PMOS W=280 L=0.5 | 51/56/48 dB | none at tt |
| output PMOS W=400 L=0.8 | 60/69/58 dB | phase margin at VDD - 0.2 V falls to 54 deg at tt, UGF at ss_cold to 38 MHz |
| top mirror and cascodes W=400 | 46/49/40 dB | phase margin falls 4 deg |
| both of the first and third | 51/56/48 dB | phase margin at VDD - 0.2 V falls to 57 deg at tt |

## 4 Fix needed

No change of device size alone closes the row. The stack from VDD to gate_p needs the top mirror's drain-source voltage, the cascode's saturation voltage and the output PMOS gate drive to add up at ff_hot, so the next step is a PMOS cascode bias whose headroom is flat over temperature (0.336 V at ff_hot now, see the bias note) together with a wider top mirror, or an output PMOS whose gate drive does not fall below 0.4 V at ff_hot. The rows gain_cm_low, gain_cm_mid, gain_cm_high and follower_error stay pending.
