# Start-up release at 1.98 V and -40 C

## 1 Failure

The bias core is a beta multiplier with a three-device start-up. The pull-up lifts node su, the injector MS3 then pulls pg low and starts the core, and the sense device MS2, whose gate is on ng, must hold su at vss once the core runs. In the first cut the pull-up was one pfet_01v8 of W=0.42 L=20 (MS1) and MS2 was an nfet_01v8 of W=2 L=2, a tenth of the core diode MN1.

At ff with 1.98 V and -40 C the start-up never released. The bias bench was run on the first-cut block at that corner with resistors and capacitors low, which is ff_hot at -40 C, through a scratch configuration under build/ (not committed) that includes signoff/burvane.toml and adds the corner (`signoff sim CONFIG bias --corner ff_cold`). It gave the figures below, settled 30 us after the end of the 10 us ramp.

| figure | first cut |
|---|---|
| injector current | 479 nA, 4.2% of the reference |
| node su | 649 mV, swinging 105 mV peak to peak |
| vbn ripple | 3.9 mV peak to peak |
| pull-up current | 961 nA |
| sense capability over pull-up current | 1.2 |
| bias.startup_us | 40 us (never released) |

The function bench at the same corner stopped in its post-processing, because the output still moved 0.515 mV in the last 25 ns before the step at 6000 ns.

The same scratch configuration was then widened to every crossing of ss, ff, sf and fs with 1.62 V and 1.98 V, -40 C and 100 C, and resistors and capacitors low and high, with the bias bench alone at each. The start-up stayed on at every 1.98 V, -40 C crossing except sf with resistors low, where it released with su still at 156 mV. At the corners where it released the factor was 1.2 to 4.8, and 1.83 at tt. Where the injector stayed on, the reference it inflates also inflates the printed factor, so the true factor there is lower.

## 2 Cause

The two currents that decide the release follow different laws. The pull-up current grows with (VDD - Vt) squared and with hole mobility, so it is largest at 1.98 V and -40 C (0.78 to 0.96 uA, against 0.30 uA at 1.62 V and 100 C). The current that MS2 can sink is a tenth of the reference, which follows Ut over R and is smallest at -40 C with resistors high (0.67 uA). With su part way up, MS3 conducts a few percent of the reference, which raises ng, which pulls su down again. That loop has delay through the core's gate capacitance, and it oscillated at about 18 MHz.

## 3 Fix

MS2 is now a full copy of MN1 (W=20 L=2 nf=2), so it can sink the whole reference. The pull-up is two W=0.42 L=20 devices in series (MS1 and MS4), because 20 um is the longest length that pfet_01v8 is binned for. The pull-up current falls to 0.15 to 0.48 uA, and the quiescent current of the start-up halves. The core and the reference current are unchanged, at 9.984 uA at tt, 7.254 uA at ss_cold and 13.752 uA at ff_hot, as before the change.

The bias bench now prints the factor as startup_margin. It is the current that MS2 could sink at the settled ng, taken as the reference scaled by the W/L of MS2 over that of MN1, divided by the pull-up current. That scaling is exact only while MS2 keeps the length and finger width of MN1. The bench also prints the settled injector current (injector_na, injector_pct), su (su_mv, su_swing_mv) and the vbn ripple (vbn_ripple_uv).

The price is a slower start from full supply with the core off. The weaker pull-up takes about 0.24 us to bring su to the injector's threshold at ss_cold, so this start now takes 0.25 us to 0.50 us, against 0.15 us to 0.24 us before. It was read from a plain ngspice run of the bench's own deck at ss_cold with su, ng and the two device currents of the held copy saved.

## 4 Figures after the fix

The table below gives the figures of the bias bench after the fix, each from `signoff sim CONFIG bias --corner NAME`, with CONFIG signoff/burvane.toml for the three locked corners and the scratch configuration for the others.

| corner | reference | pull-up | startup_margin | injector | startup_us |
|---|---|---|---|---|---|
| tt | 9.984 uA | 272 nA | 36.8 | 28 fA | 0.351 us |
| ss_cold | 7.254 uA | 157 nA | 46.2 | below 1 fA | 0.498 us |
| ff_hot | 13.752 uA | 417 nA | 33.0 | 3.6 pA | 0.272 us |
| ff, 1.98 V, -40 C, resistors low | 9.717 uA | 478 nA | 20.3 | 0.14 fA | 0.250 us |
| ff, 1.98 V, -40 C, resistors high | 7.024 uA | 478 nA | 14.7 | 0.14 fA | 0.272 us |
| ss, 1.62 V, -40 C, resistors low | 10.077 uA | 157 nA | 64.2 | below 1 fA | 0.469 us |

Over all 32 crossings the least startup_margin is 14.7 (ff, 1.98 V, -40 C, resistors high) and the largest startup_us is 0.498 us (ss, 1.62 V, -40 C, resistors high, which is ss_cold). The injector carries at most 5 pA, su sits at 3 mV or less and moves by a few nanovolts, and the vbn ripple is under 0.1 nV. Both supply ramps give 0 us at every crossing, so the start from full supply sets bias.startup_us everywhere. The same figure at ff_hot with the temperature set to -40 C (`signoff sim signoff/burvane.toml bias --corner ff_hot --at temp=-40`) is 0.250 us, as in the scratch corner.

The function bench at the scratch ff, 1.98 V, -40 C corner now settles in 43.96 ns. At tt it settles in 44.85 ns, against 44.87 ns with the first-cut start-up.
