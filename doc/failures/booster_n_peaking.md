# NMOS cascode booster with too little phase margin

## 1 Failure

The first cut of the XCNR booster closed its own loop at 126 MHz to 166 MHz with 20 deg to 40 deg of phase margin (signoff sim signoff/burvane.toml booster, ff_hot and ss_cold). Its peaking reached the buffer's loop. At ff_hot the loop bench gave a UGF of 132 MHz at 0.2 V, against 84 MHz without boosters, and a phase margin of 44.2 deg there (signoff sim signoff/burvane.toml loop --corner ff_hot).

## 2 Cause

The booster output drives only the gate of XCNR (W=60, L=0.5), about 0.1 pF, so with 10 uA in each input device its loop crossed near the pole of its own PMOS mirror. The mirror devices were W=10, L=1, which put that pole near 200 MHz.

## 3 Fix

The mirror devices XBNM1 and XBNM2 are now W=5, L=0.5, which moves the mirror pole well above the loop's crossing, and a 0.25 pF MIM capacitor (XBNCC) on boost_n sets the crossing. The booster bench now gives 41 MHz with 80 deg to 82 deg at ss_cold and 65 MHz with 77 deg to 78 deg at ff_hot, and the buffer's loop at ff_hot gives 94.1/75.9/62.7 MHz with 61.6/58.5/55.2 deg at 0.2 V, 0.9 V and VDD - 0.2 V (signoff sim signoff/burvane.toml booster and loop at each corner, XCPR at W=240).
