# Slew rate read from the edge kick

## 1 Failure

The results table of `make results` on commit fa35a6b gave model_agreement 50.1% at tt on the schematic view, against 5.0% with the input stage extracted. The rising binding step settled in 54.8 ns on the model and 36.5 ns on the transistors, while the falling step agreed within 0.9%. The fitted rising slew current was 61.6 uA on the schematic view and 101 uA on the extracted one.

## 2 Cause

The slew fit steps the unloaded follower from 0.2 V to 1.2 V and measures the time between 30% and 70% of the step. With no load, the 0.5 ns input edge couples through the input and Miller capacitances and kicks the output to 0.51 V for about 0.1 ns at the edge (build/results/schematic-tt-model, slew_rise.txt). The measurement took that kick as the first crossing of 0.5 V, so the window grew from 10.9 ns to 17.3 ns and the slew rate read 23.1 V/us instead of 36.5 V/us. The extracted stage's record has no such kick, which is why only one view failed.

## 3 Fix

The window now opens at the last crossing of the 30% level before the 70% level is first reached. The same two records then give 36.5 V/us on both views. A test case with a kick at the edge of a rising and of a falling ramp holds the known rate.
