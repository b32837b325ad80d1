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

XMN3 is now four unit devices (W=20 L=1 nf=4) fed with 40 uA by XMP3, four copies of MP1 (W=160 L=2 nf=16). At the same density vbn keeps its level, and the line recovers from the kick four times faster. The quiescent current rises from 1.248 mA to 1.278 mA at tt.

vbn now charges at four times the current at wake-up and arrives before vbp and vbpc, so C1 no longer sets the order of the bias lines (failure note Bias lines out of order at wake-up). The wake-up rows hold with margin and the wake-up is faster, but the line overshoots its final level and the supply current peaks higher, as the table below gives for tt (`signoff sim signoff/burvane.toml wake --corner tt` on 2b4469d and on the working copy of this fix).

| figure | 2b4469d | this fix |
|---|---|---|
| wake-up, input at 0.2 V (settle_low_us) | 0.960 us | 0.609 us |
| greatest output, input at VDD - 0.2 V (out_max_high_v) | 1.602 V | 1.749 V |
| least output, input at VDD - 0.2 V (out_min_high_v) | 1.7 mV | 100.3 mV |
| peak supply current (isupply_peak_ma) | 3.78 mA | 6.43 mA |

A first cut kept vbn last. Its extra 30 uA came from three copies of MP3 through an LVT switch whose gate a copy of the vbp source device drove against a 5 uA copy of MN1, so the switch closed only once vbp had arrived. It gave the function bench 53.9 ns at ff_1v98_100 and 77.6 ns at ff_1v98_100_rc_high, but the comparator node made Newton fail at ss_cold_rc_low. With it the model bench's held-output run at 0.2 V fell on ngspice's transient fallback with the output at 0.6 mV, and the gm sweep there lost lock (spread 15887.8%, `make crossings` at ss 1.62 V -40 C with passives low, and 22389% from `signoff sim signoff/burvane.toml gm --corner ss_cold_rc_low`, both on c907b21). Tighter Newton tolerances in those two decks did not cure it. Without the switch the same operating point converges with no fallback (scratch copy of the model's fit deck at ss_cold_rc_low). The switch also slowed the bias bench's start-up from a core held off (0.980 us against 0.355 us at tt), because its closing kicked pg.

## 4 Attempts not kept

Each figure is the function bench's settling time, from scratch runs of the bias block (working copy), unless named otherwise.

| change | ff_1v98_100 | ff_1v98_100_rc_high | why it was not kept |
|---|---|---|---|
| C1 at W=22 L=22, about 1 pF | 57.1 ns | 72.6 ns | step 3 takes 45.9 ns at ff_1v98_100, against 29.4 ns |
| the switched helper of section 3 (`signoff sim`, c907b21) | 53.3 ns | 76.6 ns | Newton fails at ss_cold_rc_low |
| XMN3 at 80 uA with no switch | 51.8 ns | 73.9 ns | eight times the current at wake-up |
| the extra 30 uA from three copies of XMP4, gate on vbp | 52.0 ns | 62.5 ns | vbn sits 3.2 mV higher, so every current biased from it rises, vbp's kick reaches vbn, and step 3 takes 43.9 ns at ff_1v98_100 |
| the switched helper at 10 uA, XMN3 at 20 uA | 61.0 ns | not run | misses at ff_1v98_100 |
| the switched helper with vbp's diode also at 40 uA (XMN4 and XMP4 four times) | 57.8 ns | 73.6 ns | step 9 slows, and 57.2 ns at ss_cold |

## 5 What stays open

The row stays missed at ff_1v98_100_rc_high, at 77.0 ns on step 6, 61.3 ns on step 4 and 62.3 ns on step 9 (section 6). Even with both lines ideal (section 2) it gave 75.3 ns, so the kicks no longer set it. At this corner the output is still about 210 mV from its level 20 ns after the edge of step 6, against 26 mV with passives typical, with the reference lowered by the high resistors and the Miller capacitors enlarged by the high capacitors. After that a tail of about 1 mV decays over some 100 ns at the 0.15 V level, on step 4 as on step 6. In the run with both lines ideal, step 4 left sink_r 8.5 mV above its final level 20 ns after the edge and 2.8 mV at 60 ns, while boost_p sat 59 mV and 29 mV from its final level. That is the XCPR booster returning with XCPR in triode at 0.2 V and below (pending item crossing_headroom_hot), whose loop crosses at 5.8 MHz at this corner. It is the cause of the open headroom row at ff_hot, and no change to the bias lines reaches it.

Three attempts at this corner, each with its figure there:

| attempt | ff_1v98_100_rc_high |
|---|---|
| the fix (section 6) | 77.0 ns |
| XMN3 at 80 uA, no switch (scratch) | 73.9 ns |
| the switched helper with vbp's diode at 40 uA (scratch) | 73.6 ns |

## 6 Figures after the fix

The table below gives the rows that the bias lines move, before and after, each from `signoff sim signoff/burvane.toml BENCH --corner CORNERS` with the input stage extracted. The figures before come from 2b4469d. The figures after come from the working copy that became this commit, which also holds the NMOS input pairs of 6282dae and the model fit of bfe9ad6. Empty cells were not run.

| row | unit | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_1v98_100 | ff_1v98_100_rc_high |
|---|---|---|---|---|---|---|---|
| function | ns | 40.5 / 40.5 | 55.7 / 56.2 | 49.5 / 41.1 | 36.0 / 39.2 | 71.4 / 53.6 | 101.4 / 77.0 |
| settle_rise | ns | 31.8 / 31.6 | 53.4 / 55.7 | 30.8 / 30.6 |  |  |  |
| settle_fall | ns | 37.4 / 36.8 | 54.0 / 53.8 | 25.4 / 27.5 |  |  |  |
| wake_up | us | 0.96 / 0.609 | 1.51 / 1.035 | 0.761 / 0.430 | 1.03 / 0.821 | / 0.488 | / 0.553 |
| bias_startup | us | 0.355 / 0.449 | 0.514 / 0.607 | 0.269 / 0.354 | / 0.569 | / 0.372 | / 0.379 |
| quiescent_current | mA | 1.248 / 1.278 |  |  |  |  |  |
| ugf_cm_high | MHz | 51.4 / 53.8 | 43.1 / 45.1 | 54.1 / 56.2 |  |  |  |
| pm_cm_high | deg | 61.9 / 60.8 | 75.2 / 74.8 | 62.7 / 61.3 |  |  |  |

Every row in the table is met after the fix except function at ff_1v98_100_rc_high (section 5).
