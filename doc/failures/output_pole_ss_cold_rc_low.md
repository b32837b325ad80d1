# Output pole at twice the UGF at ss_cold_rc_low

## 1 Design

The output pole must sit at least 2.0 times the unity-gain frequency at every corner and common mode. Bench output_ac reads the pole where the open-loop phase has fallen 45 deg past the dominant pole's 90 deg, and the UGF from the same response. The committed design gave 1.53 at 0.9 V and 1.57 at VDD - 0.2 V at ss_cold_rc_low, where the low resistors raise the bias currents and so GM, and the low capacitors lower the Miller capacitors (`signoff sim signoff/burvane.toml output_ac --corner ss_cold_rc_low`, run base).

Four bounds close in on the ratio. The UGF at ss_cold must stay above 40 MHz, and it falls with any change that lowers the UGF at ss_cold_rc_low, because the two corners differ only in their passives. The settling at ss_cold is mostly slewing into the Miller capacitors. XOP's margin at VDD - 0.2 V at tt (47.2 mV committed, the headroom row's least there) caps its current density. The parked output's leakage at ff_hot caps its width and forbids a shorter device.

## 2 Failures

The table below gives the attempts that broke a row, each a scratch deck made from the run deck of `signoff sim` at the corner named, with the output stage replaced, except where a run name is given.

| change | ratio at ss_cold_rc_low (0.2 V / 0.9 V / VDD - 0.2 V) | row broken |
|---|---|---|
| Miller capacitors 1.55 pF (27.8 um square), I_Q up by about 30% (v4) | 2.46 / 2.22 / 2.12 | settle at ss_cold 71.5 ns rise, 62.3 ns fall |
| I_Q about twice the committed at W=280 um (XSP1 at 8 um, v6) | 2.41 / 2.04 / 2.00 | headroom at tt, XOP 11 mV into triode at VDD - 0.2 V |
| XOP at 560 um, XON at 320 um, same density (v9) | 1.59 / 1.65 / 1.56 | none, but the ratio falls as gate capacitance grows |
| XOP and XON at L=0.35 um (f1) | 2.11 / 2.04 / 2.03 | gain at tt 68.5 / 71.2 / 66.6 dB |
| XOP and XON at L=0.45 um, W=360 um and 216 um (run fin2) | 2.38 / 2.18 / 2.00 | pd_output_current 10.5 uA and pd_supply_current 11.0 uA at ff_hot |

At L=0.45 um the output PMOS leaks 29 nA per micrometre of width at ff_hot in power-down against 16 nA at L=0.5 um. The shorter device also lowered gate_p's distance from vdd at ff_hot, and the headroom row there fell from -109 mV to -146 mV (run fin2).

## 3 Fix

XOP stays at L=0.5 um and is widened to 400 um at about the committed density at tt, and XON goes to L=0.45 um and 216 um. The Miller capacitors are 1.39 pF (26.4 um square). The nulling devices are widened (XRZP to 50 um, XRZN to 28 um), because a lower nulling resistance both speeds the settling at ss_cold and, for XRZN, raises the ratio at VDD - 0.2 V. Every margin is small: the ratio's least is at VDD - 0.2 V at ss_cold_rc_low, the UGF's at VDD - 0.2 V at ss_cold, and the function bench at ss_cold is near 58 ns.
