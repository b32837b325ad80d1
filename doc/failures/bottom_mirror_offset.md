# Offset of the bottom mirror near weak inversion

## 1 Failure

The offset bench (signoff sim signoff/burvane.toml offset --corner tt, 50 samples) gave a sigma of 2.67 mV after the headroom changes, against 1.95 mV for the first cut and a limit of 3 mV.

## 2 Cause

Rule 7.1 of the plan puts the bottom mirror devices near weak inversion, so that they stay saturated at 0.15 V of drain-source voltage. Their gm over ID rose from about 10 to about 17, while their area went from 160 um2 to 200 um2, so their threshold mismatch reaches the input with about 1.5 times its former weight. With the old bottom mirror (W=80 L=2) and every other change in place the sigma was 2.12 mV.

## 3 Open point

With the input stage extracted the 50-sample row reads 2.58 mV at tt (`make results`, build/results/extracted-tt-offset), and `make offset200` gave 2.50 mV, 2.49 mV and 2.54 mV over 200 samples at tt, ss_cold and ff_hot (build/offset200-CORNER). The row is met with 14% to 17% margin. Source degeneration would cost the fold-node headroom that the change was made for, and a bottom mirror of W=300 L=1.5 cost about 5 deg of phase margin at VDD - 0.2 V at tt. The plan's offset budget (1.5 mV at 0.9 V) does not hold, and the bottom mirror takes the largest share of it.
