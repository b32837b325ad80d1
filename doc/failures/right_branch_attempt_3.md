# Right branch, attempt 3: longer mirror supply devices for the first-stage gain

## 1 Route

The output window budget (`make window`, section 3) gives route (c) of Burvane architecture, section 11, rule 6, as route (a) with the mirror supply devices at L=2 and equal density, biased by replicas. It is the route that the budget shows closest: 67.7, 72.9 and 70.5 dB at ff_hot and 73.1, 78.7 and 76.2 dB at fs with 1.98 V and 100 C, with a fold pole of 6.8 UGF. Rule 9 names longer mirror supply devices as the first source of gain, because their drains add little to the fold node. This attempt keeps the output stage of attempt 1 (regular-Vt output PMOS with a servo on its copy) and changes the summing stage and the bias replicas only.

## 2 Sizes

The table below gives the devices changed from attempt 1. Widths follow the lengths, so each device keeps its density, and each bias replica keeps its ratio to the device it copies.

| device | committed | attempt |
|---|---|---|
| XMPL, XMPR (pfet_01v8_lvt) | W=240 L=0.8 nf=8 | W=600 L=2 nf=20 |
| XMNL, XMNR (nfet_01v8_lvt) | W=200 L=1 nf=10 | W=400 L=2 nf=20 |
| XSP1 of the floating source (pfet_01v8_lvt) | W=32 L=0.8 nf=2 | W=80 L=2 nf=4 |
| XSN1 of the floating source (nfet_01v8_lvt) | W=26.7 L=1 nf=2 | W=53.4 L=2 nf=4 |
| XMP8, XMP9 (bias, pfet_01v8_lvt) | W=8.5 and 7.4, L=0.8 | W=21.25 and 18.5, L=2 |
| XMN7, XMN8 (bias, nfet_01v8_lvt) | W=6.5 and 5.5, L=1 | W=13 and 11, L=2 |

## 3 Results

Every figure comes from `signoff sim signoff/burvane.toml BENCH --corner CORNER --out /tmp/drv/c3a-BENCH-CORNER`, with the input stage extracted from its drawing. The table below gives the loop bench at 0.2 V, 0.9 V and VDD - 0.2 V and the headroom bench's least margin.

| corner | gain (dB) | UGF (MHz) | PM (deg) | least margin (mV) |
|---|---|---|---|---|
| tt | 75.6/79.9/78.7 | 47.6/44.4/41.0 | 66.6/56.3/42.5 | 38.0, XMPL at VDD |
| ss_cold | 83.4/85.6/84.0 | 36.3/33.8/34.8 | 57.9/45.9/47.7 | 33.1, XABN at VDD - 0.2 V |
| ff_hot | 62.4/69.5/67.3 | 52.4/52.4/49.0 | 69.5/62.1/50.2 | 15.4, XMNL at 0.2 V |
| ss_cold_rc_low | 84.0/86.8/85.3 | 52.7/48.1/47.8 | 43.5/32.5/31.6 | 4.1, XABN at VDD - 0.2 V |

The gain at ff_hot did not rise (attempt 1: 63.4/70.4/67.9 dB). An operating-point listing of the loop bench's netlist at ff_hot (schematic view, /tmp/drv/p5-ff) shows why. The replica biases hold each mirror device at the same small margin over its saturation voltage whatever its length, 33 mV to 43 mV for XMPR and 16 mV to 25 mV for XMNR, and there the drain conductance is set by the edge of saturation and not by the length. XMPR gives a gm ro of 13.0 and 11.2 at 0.2 V and 0.9 V (10.3 to 11.4 in attempt 1), and XMNR 9.0 and 11.6 (12.8 to 15.9 in attempt 1). The gate area on top_l and bot_l grew 6.3 and 4 times, which brought the mirror poles towards the UGF. The UGF fell by a third and misses 40 MHz at ss_cold, and the phase margin falls to 42.5 deg at tt and 31.6 deg at ss_cold_rc_low.

The settle, function, follower, gm, offset, supply, wake, leak and model benches were not run, because the loop rows already fail at every corner.

## 4 Verdict

The attempt meets no ff_hot gain row, and loses up to 1 dB against attempt 1 there. It breaks the UGF rows at ss_cold and the phase-margin rows at tt, ss_cold and ss_cold_rc_low. It is not kept. Longer mirror supply devices do not raise the first stage's gain as long as the fold nodes must sit within a few tens of millivolts of their mirror devices' saturation voltage, which rule 1 of Burvane architecture, section 7, asks of the bottom fold nodes for the PMOS pairs at a common mode of 0 V. The gain that is missing at ff_hot would have to come from the other lever of rule 9, gain-boosted cascodes. Their amplifiers must sense a fold node within 0.15 V to 0.3 V of a rail and drive a cascode gate about a threshold further in, which a single-stage booster of 1.8 V devices cannot do without a level shift of its own, and their doublet would then enter the 1 mV settling.
