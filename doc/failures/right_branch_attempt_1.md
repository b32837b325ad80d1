# Right branch, attempt 1: regular-Vt output PMOS with a servo on its copy

## 1 Route

This attempt takes route (a) of Burvane architecture, section 11, rule 6. The output PMOS XOP becomes pfet_01v8 at L=0.18, whose higher threshold moves gate_p away from the supply at ff_hot and leaves the top mirror XMPR and the cascode XCPR their saturation voltage. It starts from attempt 3 of the third round of the note Right-branch PMOS cascode in triode at ff_hot, which met every row at tt and ss_cold on the loop bench, and adds what that attempt lacked. The class-AB PMOS XABP, its copy XSP2 and the nulling device XRZP move to L=0.35, so that the class-AB loop fits under the regular device at ss with 1.62 V and -40 C (rule 10). The copy XSP1 of the output device is no longer a diode. Its drain is held at mid-scale by a servo that drives its gate, so that XSP1 and XOP see the same drain-induced barrier lowering at the output's quiescent level (rule 7).

The output window budget (`make window`, first table) puts pfet_01v8 at L=0.18 4 mV over the upper bound at ss_cold with the class-AB devices rebuilt, with a drain-induced shift of 59 mV against the 42 mV of n Ut at 100 C. The budget's own figures for this route are 66.0, 70.6 and 68.0 dB at ff_hot and an I_Q spread of 5.7 to 1.

## 2 Circuit

The table below gives the devices that the attempt changed in ip/output_stage.spice. Every device keeps junction areas and perimeters from its fingers. The summing stage and the bias were not changed.

| device | committed | attempt |
|---|---|---|
| XOP | pfet_01v8_lvt W=280 L=0.5 nf=14 | pfet_01v8 W=1120 L=0.18 nf=56 |
| XON | nfet_01v8_lvt W=160 L=0.5 nf=16 | nfet_01v8_lvt W=320 L=0.5 nf=32 |
| XABP | pfet_01v8_lvt W=60 L=0.5 nf=4 | pfet_01v8_lvt W=240 L=0.35 nf=16 |
| XSP2 | pfet_01v8_lvt W=20 L=0.5 nf=2, source on XSP1's drain | pfet_01v8_lvt W=80 L=0.35 nf=4, source on XSP1's gate (copy_p) |
| XSP1 | pfet_01v8_lvt W=19 L=0.5 nf=2, diode | pfet_01v8 W=60 L=0.18 nf=3, gate copy_p, drain drain_p |
| XSN1 | nfet_01v8_lvt W=10.6 L=0.5 | nfet_01v8_lvt W=21.2 L=0.5 nf=2 |
| XRZP | pfet_01v8_lvt W=46 L=0.5 nf=2 | pfet_01v8_lvt W=180 L=0.35 nf=12 |

The servo added the devices below. XSP1 carries the 20 uA of its sink XSPS, and the servo moves copy_p until drain_p sits at the divider's mid-scale level. XSP2 then hangs from copy_p, so the class-AB loop still reads VSG(XSP1).

| device | what it is |
|---|---|
| XSPS | nfet_01v8 W=10 L=1 from vbn, 20 uA into drain_p |
| XRM1, XRM2, XOFRM | two res_high_po_0p35 L=200 from vdd to vss (vmid, about 5 uA), cut by an NMOS switch in power-down |
| XSV1, XSV2 | nfet_01v8_lvt W=10 L=1 nf=2 pair, gates on drain_p and vmid |
| XSV3, XSV4 | pfet_01v8_lvt W=10 and W=30 L=1 mirror, 1 to 3, so that the balanced pair sources the 20 uA of XSP2 into copy_p |
| XSVT | nfet_01v8 W=10 L=1 tail, 20 uA |
| XCSV | cap_mim_m3_1 38 um by 38 um from vdd to copy_p, the servo's dominant pole |
| XRSV | res_high_po_0p35 L=22 from drain_p to vmid, which lowers the impedance of drain_p and carries no current once the servo has settled |
| XOFCP | pfet_01v8 W=0.42 L=0.15 parking copy_p at vdd in power-down |

The servo as first drawn had a 0.29 pF Miller capacitor across XSP1 and no resistor on drain_p. Its second pole sat at copy_p, which carries the gates of XABP and XRZP through XSP2, and the loop oscillated with a period of about 150 ns after the rising step at ff_hot (transient of the settle step with copy_p and drain_p saved, outside the benches). The settle bench then read both steps as unsettled at ss_cold and ff_hot. With the dominant pole on copy_p and drain_p held low by XRSV, the same transient keeps copy_p within 5 mV of its final value throughout the step (/tmp/drv/ts2-ff).

## 3 Results

Every figure below comes from `signoff sim signoff/burvane.toml BENCH --corner CORNER --out /tmp/drv/a1c-BENCH-CORNER`, with the input stage extracted from its drawing, unless the table says otherwise. The committed figures are those of the README's results table (`make results` on 307f151) or of the note Right-branch PMOS cascode in triode at ff_hot.

### 3.1 Loop and headroom

The table below gives the loop bench at 0.2 V, 0.9 V and VDD - 0.2 V and the headroom bench's least margin.

| corner | gain (dB) | UGF (MHz) | PM (deg) | least margin (mV) |
|---|---|---|---|---|
| tt | 76.2/80.6/79.4 | 76.7/65.6/63.3 | 78.6/67.9/55.4 | 57.8, XMNL at 0.2 V |
| ss_cold | 83.5/86.4/86.0 | 46.7/42.5/46.8 | 73.9/60.0/59.7 | 31.8, XABN at VDD - 0.2 V |
| ff_hot | 63.4/70.4/67.9 | 102.3/93.3/78.0 | 80.5/68.9/57.1 | 4.8, XCPL at 0.2 V |
| ss_cold_rc_low | 83.7/86.8/86.0 | 67.8/61.4/63.0 | 56.8/45.2/43.1 | 2.8, XABN at VDD - 0.2 V |

Against the committed sizes (44.8/48.5/40.1 dB and -110 mV at ff_hot) the fold stack now holds at ff_hot, and XCPR keeps 0.27 V to 0.32 V of drain-source voltage over 0.146 V of saturation voltage (operating points of the loop bench's netlist, schematic view, /tmp/drv/p4-ff_hot). The phase margin at ss_cold_rc_low falls from 68.8/57.7/56.0 deg to 56.8/45.2/43.1 deg. The output pole at 0.9 V is 75 MHz there against 121 MHz for the committed sizes (bench output_ac, /tmp/drv/oac-output_ac-ss_cold_rc_low and /tmp/drv/base-oac-ss_cold_rc_low). XRZP at W=90 and W=360 gave 45.3/42.5 deg and 43.0/41.2 deg at 0.9 V and VDD - 0.2 V there (/tmp/drv/rz90-loop-ss_cold_rc_low and /tmp/drv/rz360-loop-ss_cold_rc_low), so the nulling device does not recover it.

### 3.2 Slow benches and quiescent current

The table below gives the slow benches, each against its limit.

| bench, corner | figure | limit | committed |
|---|---|---|---|
| settle, ss_cold | 58.3 ns rise, 50.7 ns fall | 60 ns | 53.7 ns, 51.5 ns |
| settle, ff_hot | 31.0 ns rise, 27.9 ns fall | 60 ns | 28.7 ns, 26.1 ns |
| function, ss_cold | 61.7 ns, missed | 60 ns | 57.0 ns |
| function, ff_hot | 32.8 ns | 60 ns | 30.7 ns |
| follower, ss_cold | 0.12 mV | 5 mV | 0.08 mV |
| follower, ff_hot | 0.91 mV | 5 mV | 7.1 mV |
| gm, ff_hot | 12.5 % | 15 % | 21.5 % |
| supply, tt | 1.077 mA | 1.5 mA | 0.986 mA |
| wake, tt | 0.92 us, 0.24 uA in power-down | 2 us, 10 uA | 0.82 us, 0.011 uA |

The output pair's quiescent current at 0.9 V is 142 uA, 337 uA and 759 uA at ss_cold, tt and ff_hot, a spread of 5.3 to 1 against 2.5 to 1 for the committed sizes, and 177 uA at ss_cold_rc_low. With the output at 0.2 V at ff_hot XOP carries 1131 uA (operating points of the loop bench's netlist, schematic view, /tmp/drv/p4-CORNER).

### 3.3 Not run

The offset, leak, model, summing_op and bias benches were not run, nor any bench at the crossings. The wake bench ran at tt alone (/tmp/drv/a1c-wake-tt), which shows the servo parked in power-down and restarting with the rest of the buffer. The gm bench ran at ff_hot alone and the settle, function and follower benches at ss_cold and ff_hot alone.

## 4 Verdict

At ff_hot the attempt meets headroom (4.8 mV), follower_error (0.91 mV), gm_spread (12.5 %) and gain_cm_mid (70.4 dB, 0.4 dB of margin), and misses gain_cm_low by 6.6 dB and gain_cm_high by 2.1 dB. It breaks three rows that the committed sizes meet: pm_cm_mid and pm_cm_high at ss_cold_rc_low (45.2 and 43.1 deg) and function at ss_cold (61.7 ns), and it slows settle_rise at ss_cold by 4.6 ns. It is not kept.

Two causes sit in the devices. The regular device at L=0.18 must run at about 0.3 uA/um to stay under the ss_cold bound, so XOP carries 1120 um of gate on gate_p. At ss_cold the class-AB loop is squeezed into 0.14 V between gate_p and gate_n, and XABP at L=0.35 then has a drain-induced shift against its diode copy XSP2 that pulls I_Q down to 142 uA there and pushes it up to 759 uA at ff_hot. The servo removes the copy's own shift and not this one. The low I_Q and the large gate capacitance put the output pole at 1.2 times the UGF at ss_cold_rc_low. At ff_hot the same loop raises I_Q, and XOP's gm ro of 13.5 (0.9 V) to 14.1 (0.2 V) caps the second stage at about 23 dB to 27 dB, while the first stage stays near 43 dB because the fold-node mirror devices sit 33 mV to 70 mV above their saturation voltage, with gm ro of 10 to 16 at 100 C.
