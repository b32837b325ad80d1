# Model bench: Miller capacitance read from the output current

## 1 Failure

The first fit of the behavioural model read the Miller capacitance from the imaginary part of the output current over the gate voltage at 1 MHz, with the output held at AC ground. It gave 3.40 pF where the two MIM capacitors and the output pair's overlap come to about 2.7 pF. The model's unity-gain frequency was then 54 to 57 MHz against 59 to 72 MHz on the transistors, and the model took 44.3 ns and 42.1 ns on the rising and falling steps against 35.8 ns and 34.9 ns. The settling error was 23.7% at tt (signoff sim signoff/burvane.toml model --corner tt, first fit), over the specification's 20%.

## 2 Cause

At 1 MHz the Miller branch carries about 20 uS times the gate voltage, while the output pair carries 8.2 mS. A phase lag of 0.15 deg in the output pair's transconductance puts as much imaginary current into the output as the Miller capacitors do, so the output current cannot separate the two.

## 3 Fix

The Miller branch is now split from the gate's own load by a second run with the input held and the output driven with 1 V. The gates then see the divider of the Miller branch against the first stage's output, which the output pair does not touch. The fitted capacitance is 2.77 pF at tt and the settling error 15.5% (signoff sim signoff/burvane.toml model --corner tt).
