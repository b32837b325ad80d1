# Right-branch PMOS cascode still in triode at ff_hot with its booster

## 1 Failure

With XCPR gain-boosted, the loop bench meets every gain row at ff_hot, but the headroom bench still misses its row there. XCPR sits 146 mV to 216 mV below its saturation voltage at 0.2 V, depending on its width, and the output PMOS XOP sits 23 mV to 30 mV into triode at VDD - 0.2 V (signoff sim signoff/burvane.toml headroom --corner ff_hot). The booster holds sink_r at sink_l and drives boost_p down until XCPR carries the branch current in triode, so its gm/gds at ff_hot is 0.4 to 0.9.

## 2 Cause

With sink_r held at sink_l, XMPR and XCPR share XOP's source-gate voltage, 0.315 V at 0.2 V and 0.388 V at VDD - 0.2 V at ff_hot. The top mirror as committed (W=240, L=0.8) needs 0.216 V to 0.229 V of saturation voltage at ff_hot, and an LVT cascode at L=0.5 needs at least 0.1 V even at W=1440, so the sum plus 30 mV for each device does not fit. The gate of the top mirror, top_l, sits 125 mV below gate_p at 0.2 V, so the left cascode XCPL keeps its margin while XCPR cannot.

The first vbpc replica for the LVT cascode (XMP6 at 1.5 times the density of XCPL) left XMPL 5 mV into triode at ff_hot. XMP6 at about three times the density of XCPL now leaves XMPL and XMPR 27 mV to 40 mV, and XCPR takes what remains.

## 3 Routes tried

Scratch decks with an ideal booster (a behavioural source on XCPR's gate, gain 1000) and an ideal vbpc were run on the extracted input stage at ff_hot, with XSP1 of the floating source scaled with the top mirror so that I_F stayed as committed. The least margins at 0.2 V are given below.

| top mirror | cascodes (LVT, L=0.5) | XMPR | XCPL | XCPR |
|---|---|---|---|---|
| W=240 L=0.8 | W=240 | -41 mV (even split) | 223 mV | -41 mV (even split) |
| W=240 L=0.8 | W=720 | -14 mV (even split) | 177 mV | -14 mV (even split) |
| W=480 L=0.8 | W=720 | -5 mV | 85 mV | 20 mV |
| W=960 L=0.8 | W=720 | 26 mV | 27 mV | 23 mV |
| W=960 L=0.8 | W=960 | 49 mV | 12 mV | 9 mV |

Only a top mirror at a quarter of today's density closes the right branch, and then only within a few millivolts of the 30 mV asked, with 4 times the gate area on top_l. The floating source's stack device XSP1 copies XMPL, so that change cannot be made in the summing stage alone. Attempt 3 of the output drive showed what a 4 to 6 times larger gate area on top_l costs in phase margin. XOP at VDD - 0.2 V stays 23 mV into triode in every row of the table.

## 4 Decision

The top mirror is kept as committed, and XCPL and XCPR are LVT at W=480, L=0.5, which halves XCPR's deficit against W=240 and keeps the phase margin at ff_hot. The booster's 36 dB to 40 dB at ff_hot cover a cascode in triode. The headroom row at ff_hot stays open until the output stage gives XOP more source-gate voltage at 0.2 V or the top mirror and its stack copy move to a lower density together.
