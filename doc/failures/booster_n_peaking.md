# NMOS cascode booster with too little phase margin

## 1 Failure

The first cut of the XCNR booster closed its own loop at 126 MHz to 166 MHz with 20 deg to 40 deg of phase margin (signoff sim signoff/burvane.toml booster, ff_hot and ss_cold). Its peaking reached the buffer's loop. At ff_hot the loop bench gave a UGF of 132 MHz at 0.2 V, against 84 MHz without boosters, and a phase margin of 44.2 deg there (signoff sim signoff/burvane.toml loop --corner ff_hot).

## 2 Cause

The booster output drives only the gate of XCNR (W=60, L=0.5), about 0.1 pF, so with 10 uA in each input device the loop crossed near the pole of the booster's own PMOS mirror (W=10, L=1 at the time).

## 3 Fix

A MIM capacitor on boost_n (XBNCC) sets the crossing, and the mirror devices are short. The buffer's loop proved sensitive to this booster. A slower booster holds the phase margin of its own loop but costs the buffer's loop at ff_hot, and a booster with no capacitor gives the buffer its best margin while its own loop rings. The variants below were run with signoff sim on copies of the tree (booster and loop at ff_hot, ss_cold and ss_cold_rc_low), with the P booster and everything else as committed. The offset column is source_r - source_l from an operating point at 0.9 V, worst of ss_cold, tt and ff_hot. The capacitor does not move the operating point, so each mirror's offset was read once.

| XBNM1, XBNM2 | XBNCC | booster PM, least | loop PM ff_hot | loop PM ss_cold_rc_low | offset |
|---|---|---|---|---|---|
| pfet_01v8_lvt W=2.5 L=2 | 0.25 pF | 66.9 deg | 58.5/55.0/54.4 deg | 59.8/54.3/56.2 deg | 1.1 mV |
| pfet_01v8_lvt W=2.5 L=1 | 0.25 pF | 72.4 deg | 60.1/56.5/55.8 deg | 61.8/55.3/55.9 deg | 3.0 mV |
| pfet_01v8_lvt W=2.5 L=1 | 0.13 pF | 63.8 deg | 57.3/57.2/56.6 deg | 60.5/55.9/55.7 deg | 3.0 mV |
| pfet_01v8_lvt W=2.5 L=0.5 | 0.25 pF | 72.4 deg | 61.5/57.4/55.8 deg | 62.7/55.6/56.0 deg | 12.4 mV |
| pfet_01v8_lvt W=2.5 L=0.5 | 0.13 pF | 68.5 deg | 59.8/58.1/56.5 deg | 62.1/56.2/55.9 deg | 12.4 mV |
| pfet_01v8_lvt W=2.5 L=0.5 | 0.06 pF | 56.3 deg | 59.3/59.0/57.0 deg | 62.4/56.9/55.8 deg | 12.4 mV |
| pfet_01v8_lvt W=2.5 L=0.5 | none | 31.5 deg | 60.8/60.5/57.8 deg | 65.2/58.2/55.6 deg | 12.4 mV |
| pfet_01v8 W=5 L=0.5 | 0.13 pF | 68.3 deg | 59.1/57.6/56.2 deg | 61.5/55.9/55.9 deg | 3.2 mV |

The last row is committed. Its offset comes from the mirror's diode sitting 0.5 V below boost_n at ss_cold. The phase margin at VDD - 0.2 V at ss_cold_rc_low stays near 56 deg in every row, as without boosters, so the boosters do not bind it.
