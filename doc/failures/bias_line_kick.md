# Kick of the NMOS tails on vbn

## 1 Failure

The function bench missed its 60 ns at the two corners ff_1v98_100 (ff, 1.98 V, 100 C, resistors and capacitors typical) and ff_1v98_100_rc_high (the same with resistors and capacitors high). The table below gives the steps that missed, from `signoff sim signoff/burvane.toml function --corner ff_1v98_100,ff_1v98_100_rc_high -j 2` on 2b4469d, input stage extracted.

| step | ff_1v98_100 | ff_1v98_100_rc_high |
|---|---|---|
| 4, 0.4 V to 0.15 V | 46.7 ns | 66.7 ns |
| 6, 1.15 V to 0.15 V | 71.4 ns | 101.4 ns |
| 9, 1.83 V to 0.83 V | 51.9 ns | 62.6 ns |

On step 6 at ff_1v98_100 the output was 26 mV from the level it reached at the end of the 250 ns hold 20 ns after the edge, and then crept in, still 1.2 mV away at 60 ns (scratch run, section 2).

## 2 Cause

As the input falls to 0.15 V the NMOS pairs turn off, and the drains of their tails (tail_na, tail_nb and tail_nc) fall towards vss, where the tails enter triode. Their gate-drain capacitance pulls vbn down. vbn carries C1, about 10 pF, and only the 10 uA diode XMN3 restores it, so the line recovers with C1 over the diode's gm, about 75 ns. Every current biased from vbn drifts with it. The sinks of the floating source, the class-AB stack, the servo and the boosters are not balanced against the currents biased from vbp, so the drift reaches the output as an offset that the loop removes only as fast as the line recovers.

The scratch runs below are plain ngspice runs of the deck that the signoff run above wrote, with vbn and other nodes saved and the named change made in a scratch copy of the netlists (working copy). At ff_1v98_100_rc_high vbn sat 3.1 mV low 20 ns after the edge of step 6, 2.0 mV at 60 ns and 1.2 mV at 100 ns. vbp, which the PMOS tails kick the same way through C2, sat 6.2 mV low 2 ns after the edge and 1.8 mV at 60 ns. Runs with ideal lines separate the two kicks from the rest.

| change | ff_1v98_100 | ff_1v98_100_rc_high |
|---|---|---|
| input stage on an ideal copy of vbn, so that vbn is not kicked | 55.8 ns | 95.8 ns |
| input stage on ideal copies of vbn and vbp | not run | 75.3 ns |
| output stage alone on vbn through a 1 us low-pass filter | not run | 109.3 ns |
| summing stage alone on vbn through a 1 us low-pass filter | not run | 98.4 ns |
| a restoring transconductance of 1 mS on vbn, towards a replica of MP3 and XMN3 | 52.5 ns | 83.5 ns |

The kick on vbn thus sets the miss at ff_1v98_100. Shielding the output stage alone from it makes the step slower, because the two stages' shares of the drift partly cancel at the output. At ff_1v98_100_rc_high a second, slower error remains at the 0.15 V level that has nothing to do with the bias lines (section 5).

The integrated error on vbn is the kick's charge over the diode's gm, whatever C1 is. A smaller C1 gives a larger kick that decays sooner, which the binding step 3 (1.4 V to 0.4 V) cannot take, and C1 also sets the wake-up order of the bias lines (failure note Bias lines out of order at wake-up).

## 3 Fix

XMN3 is now four unit devices (W=20 L=1 nf=4) at 40 uA. At the same density vbn keeps its level, and the line recovers four times faster. The extra 30 uA comes from XMPH, three copies of MP3, through the LVT switch XMNH. The switch's gate, ready, is driven high by XMPR, a copy of the vbp source device XMP4, against a 5 uA copy of MN1 (XMNR), so it closes only when vbp is within a few tens of millivolts of its operating point. Until then C1 charges from MP3 alone, as before, and vbn still arrives after vbp and vbpc. XOFRD parks ready at vss in power-down. The switch is LVT because at ss_cold a minimum nfet_01v8 left the helper current in XMPH, with the helper node at 1.60 V, and the function bench took 119.9 ns there (scratch run). The LVT switch drops 15 mV at ss_cold. The branch adds 35 uA at tt, and the quiescent current rises from 1.248 mA to 1.283 mA.

The wake bench's record of the lines (wake_lines.txt) shows the order kept. The table below gives the instant at which each line reached 90% of its swing after pd fell, from `signoff sim signoff/burvane.toml wake --corner tt,ss_cold` on 2b4469d and on 5cd6fdb.

| line | tt, 2b4469d | tt, 5cd6fdb | ss_cold, 2b4469d | ss_cold, 5cd6fdb |
|---|---|---|---|---|
| vbpc | 405 ns | 354 ns | 720 ns | 691 ns |
| vbp | 535 ns | 518 ns | 856 ns | 843 ns |
| vbn | 784 ns | 619 ns | 1254 ns | 1003 ns |

vbn now finishes sooner, so the wake-up rows improve. The handover costs start-up time on the bias bench's copy started at full supply with the core off. When the switch closes, the helper node falls from vdd to vbn and kicks pg through XMPH, and the reference peaks at 12.1 uA, 21% over its final value, at tt (scratch run of the bias deck). bias_startup grows from 0.355 us to 0.980 us at tt and from 0.514 us to 1.595 us at ss_cold, against 5 us (section 6). A PMOS that steered the helper current to vss while ready is low held the reference's peak to 10.45 uA but ended the start-up only at 0.925 us at tt, so it was not kept.

## 4 Attempts not kept

Each figure is the function bench's settling time, from scratch runs of the bias block (working copy), unless named otherwise.

| change | ff_1v98_100 | ff_1v98_100_rc_high | why it was not kept |
|---|---|---|---|
| C1 at W=22 L=22, about 1 pF | 57.1 ns | 72.6 ns | step 3 takes 45.9 ns at ff_1v98_100, against 29.4 ns |
| XMN3 at 40 uA, fed by four copies of MP1 with no switch | 54.2 ns | 78.0 ns | vbn charges at four times the current at wake-up (section 4.1) |
| the same at 80 uA | 51.8 ns | 73.9 ns | as above, at eight times the current |
| the extra 30 uA from three copies of XMP4, gate on vbp | 52.0 ns | 62.5 ns | vbn sits 3.2 mV higher, so every current biased from it rises, vbp's kick reaches vbn, and step 3 takes 43.9 ns at ff_1v98_100 |
| the switched helper at 10 uA, XMN3 at 20 uA | 61.0 ns | not run | misses at ff_1v98_100 |
| the switched helper at 70 uA, XMN3 at 80 uA | not run | not run | 57.5 ns at ss_cold, against 56.8 ns at 30 uA and 55.8 ns at 10 uA |
| the fix with vbp's diode also at 40 uA (XMN4 and XMP4 four times) | 57.8 ns | 73.6 ns | step 9 slows, and 57.2 ns at ss_cold |

The run at ff_1v98_100_rc_high of the last row had the minimum switch, which gives the same figure as the LVT switch at 1.98 V (53.9 ns at ff_1v98_100 with either).

### 4.1 Wake-up without the switch

With XMN3 at 40 uA fed straight from four copies of MP1, vbn arrives before both vbp and vbpc. The table below gives `signoff sim signoff/burvane.toml wake --corner tt` on 2b4469d, on the working copy without the switch and on 5cd6fdb.

| figure | 2b4469d | no switch | 5cd6fdb |
|---|---|---|---|
| vbpc at 90% of its swing | 405 ns | 321 ns | 354 ns |
| vbp at 90% of its swing | 535 ns | 513 ns | 518 ns |
| vbn at 90% of its swing | 784 ns | 278 ns | 619 ns |
| greatest output, input at VDD - 0.2 V (out_max_high_v) | 1.602 V | 1.752 V | 1.601 V |
| peak supply current (isupply_peak_ma) | 3.78 mA | 6.43 mA | 3.92 mA |
| settle_us | 0.960 us | 0.625 us | 0.748 us |

Without the switch the output overshoots by 150 mV and the supply current peaks at 6.4 mA. The wake-up row holds either way.

Note that on 2b4469d the output also falls to 1.7 mV before it rises, with the input at VDD - 0.2 V at tt (out_min_high_v), where the failure note Bias lines out of order at wake-up gives 0.897 V after its fix. The fix gives 0.176 V and the version without the switch 0.099 V. That fall was not traced.

## 5 What stays open

The row stays missed at ff_1v98_100_rc_high, at 77.6 ns on step 6, 61.5 ns on step 4 and 62.9 ns on step 9 (`signoff sim signoff/burvane.toml function --corner ff_1v98_100,ff_1v98_100_rc_high -j 3` on 5cd6fdb). Even with both lines ideal (section 2) it gave 75.3 ns, so the kicks no longer set it. At this corner the output is still about 210 mV from its level 20 ns after the edge of step 6, against 26 mV with passives typical, with the reference lowered by the high resistors and the Miller capacitors enlarged by the high capacitors. After that a tail of about 1 mV decays over some 100 ns at the 0.15 V level, on step 4 as on step 6. In the run with both lines ideal, step 4 left sink_r 8.5 mV above its final level 20 ns after the edge and 2.8 mV at 60 ns, while boost_p sat 59 mV and 29 mV from its final level. That is the XCPR booster returning with XCPR in triode at 0.2 V and below (pending item crossing_headroom_hot), whose loop crosses at 5.8 MHz at this corner (pending item crossing_ugf_rc_high). It is the cause of the open headroom row at ff_hot, and no change to the bias lines reaches it.

Three attempts at this corner, each with its figure there:

| attempt | ff_1v98_100_rc_high |
|---|---|
| the fix (`signoff sim`, 5cd6fdb) | 77.6 ns |
| XMN3 at 80 uA, no switch (scratch) | 73.9 ns |
| the fix with vbp's diode at 40 uA (scratch) | 73.6 ns |

## 6 Figures after the fix

The table below gives each row as before / after at every corner run, each from `signoff sim signoff/burvane.toml BENCH --corner CORNERS -j 3` with the input stage extracted. The figures before come from 2b4469d, or from 5cd6fdb with the bias block of 2b4469d in the working copy, which is the same netlist. The figures after come from 5cd6fdb. bias_startup_ff_cold and function_ff_cold are the runs of each corner at -40 C. Empty cells were not run.

| row | unit | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_1v98_100 | ff_1v98_100_rc_high |
|---|---|---|---|---|---|---|---|
| function | ns | 40.5 / 40.9 | 55.7 / 56.8 | 49.5 / 41.6 | 36.0 / 37.5 | 71.4 / 53.9 | 101.4 / 77.6 |
| settle_rise | ns | 31.8 / 32.2 | 53.4 / 56.0 | 30.8 / 31.2 |  |  |  |
| settle_fall | ns | 37.4 / 37.2 | 54.0 / 53.9 | 25.4 / 27.0 |  |  |  |
| wake_up | us | 0.96 / 0.748 | 1.51 / 1.15 | 0.761 / 0.597 | 1.03 / 0.87 |  |  |
| wake_up_second | us | 0.928 / 0.746 | 1.46 / 1.13 | 0.771 / 0.596 | 1.01 / 0.852 |  |  |
| wake_up_ramp | us | 0.935 / 0.75 | 1.48 / 1.16 | 0.763 / 0.598 | 1.03 / 0.866 |  |  |
| pd_supply_current | uA | 0.0161 / 0.0161 | 1.3e-04 / 1.4e-04 | 8.68 / 8.68 | 1.3e-04 / 1.4e-04 |  |  |
| pd_output_current | uA | 0.011 / 0.011 | 1.5e-07 / 1.5e-07 | 6.35 / 6.35 | 1.5e-07 / 1.5e-07 |  |  |
| bias_startup | us | 0.355 / 0.98 | 0.514 / 1.6 | 0.269 / 0.632 |  |  |  |
| startup_margin |  | 36.8 / 36.8 | 46.2 / 46.2 | 33.0 / 33.0 |  |  |  |
| bias_startup_ff_cold | us | 0.349 / 1.18 | 0.514 / 1.6 | 0.261 / 0.897 |  |  |  |
| quiescent_current | mA | 1.248 / 1.283 |  |  |  |  |  |
| gain_cm_low | dB | 115.3 / 115.3 | 123.0 / 123.0 | 79.6 / 79.8 |  |  |  |
| gain_cm_mid | dB | 117.7 / 117.7 | 123.5 / 123.4 | 88.3 / 88.4 |  |  |  |
| gain_cm_high | dB | 109.2 / 109.2 | 117.0 / 116.8 | 83.0 / 83.1 |  |  |  |
| ugf_cm_low | MHz | 70.3 / 70.3 | 57.5 / 58.0 | 85.0 / 85.1 |  |  |  |
| ugf_cm_mid | MHz | 58.5 / 58.5 | 46.2 / 46.5 | 65.9 / 65.7 |  |  |  |
| ugf_cm_high | MHz | 51.4 / 51.4 | 43.1 / 42.7 | 54.1 / 54.4 |  |  |  |
| pm_cm_low | deg | 75.8 / 75.8 | 89.2 / 88.6 | 63.7 / 63.8 |  |  |  |
| pm_cm_mid | deg | 69.4 / 69.4 | 77.8 / 78.4 | 62.9 / 63.1 |  |  |  |
| pm_cm_high | deg | 61.9 / 61.9 | 75.2 / 75.4 | 62.7 / 62.4 |  |  |  |
| gm_spread | % | 10.9 / 10.9 | 7.98 / 6.78 | 12.1 / 12.1 |  |  |  |
| model_agreement | % | 12.2 / 11.7 | 7.4 / 10.7 | 19.8 / 21.0 |  |  |  |
| model_ugf_high | MHz | 53.4 / 53.4 | 45.3 / 44.9 | 60.4 / 60.7 |  |  |  |
| function_ff_cold | ns | 43.6 / 43.0 | 55.7 / 56.8 | 36.4 / 35.9 | 36.0 / 37.5 | 45.3 / 44.7 | 52.6 / 52.7 |

Every row is met after the fix except function at ff_1v98_100_rc_high (section 5) and model_agreement at ff_hot, which moves from 19.8% to 21.0% against 20%. The transistors' rising step there takes 31.2 ns against 30.8 ns before, while the fitted model gives 24.7 ns both times. The rising steps lose time at ss_cold as well (settle_rise 53.4 ns to 56.0 ns), and the switched helper at 10 uA or 70 uA gave the function bench 55.8 ns or 57.5 ns there against 56.8 ns at 30 uA (section 4), so that cost grows with the line's speed.
