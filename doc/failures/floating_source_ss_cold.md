# Floating current source at ss_cold

## 1 Failure

The summing_op bench gives I_F = 133 uA at tt but 75 uA at ss_cold, where the PMOS half (XFP) carries only 21 uA of its planned share. At ff_hot I_F is 202 uA.

## 2 Cause

The PMOS floating-source stack stands two LVT PMOS diodes (a copy of the top mirror device and one of XFP) from VDD, and its current sink is an nfet_01v8 from vbn. At ss_cold the two diodes take 1.5 V of the 1.62 V supply, so the sink has about 0.12 V and leaves saturation, and the stack current falls. The NMOS half is not affected. The spread at ff_hot follows the PTAT bias current (13.8 uA against 10 uA at tt) and the lower LVT thresholds.

## 3 Open point

I_F below 2 I_T at ss_cold brings back the cut-off that review item R2 describes. The settle bench at ss_cold still prints a least PMOS cascode current of 15 uA during the rising step, and settling is met there, so the row holds. A stack with a lower-voltage sink (an LVT sink, or the stack's current taken from the top instead) is the next step, and the item stays in signoff/pending.
