# Input stage layout: offset from diffusion stress

## 1 Failure

Each main-pair row ran A1 A2 B2 B1 B1 B2 A2 A1, which put A1's fingers at both ends of the diffusion, with the dummy fingers on islands of their own. The kit's MOS models carry length-of-diffusion stress through the instance parameters sa and sb. Magic's extraction writes neither, so DRC, LVS and every extracted row passed. The stress bench (`signoff sim signoff/burvane.toml stress --corner tt`) gives each finger its drawn sa and sb and prints the buffer's offset less that of the stage's schematic. On the layout of commit d1e4dc4, before the redraw (run on a commit that did not land), it gave the offsets in the table below.

| common mode | offset from diffusion stress |
|---|---|
| 0.2 V | 1.218 mV |
| 0.9 V | 2.474 mV |
| VDD - 0.2 V | 1.669 mV |

With sa and sb on the pair rows alone the worst offset was the same 2.474 mV, and with sa and sb on the control pairs alone it was 0.5 uV. The fingers without sa and sb came within 1 nV of the stage's schematic. That is most of the 3 mV offset limit, and no row saw it.

## 2 Cause

The stress model moves the threshold of a finger whose gate sits 0.285 um from a diffusion edge away from that of a finger deep inside the diffusion. For one nfet_01v8_lvt finger of the NMOS row (W=10 L=1.5) the shift was 10.7 mV at sa = sb = 0.285 um, in a single-device deck run by hand. A1 owned both end fingers, while A2's nearest finger was one gate pitch further in, so the halves of pair A saw different sa and sb. The halves of pair B sat further in, where the stress changes less from one finger to the next. Dummies on islands of their own shield nothing, because the stress comes from the edge of the finger's own diffusion.

The dummies could not simply be moved onto the row's diffusion. The row ended on the drains (sink_l or source_l), and a dummy on that diffusion shares a signal net, so LVS counts it as a device.

## 3 Fix

Each main-pair row now runs the sixteen-finger group A1 B1 B2 A2 A2 B2 B1 A1 A2 B2 B1 A1 A1 B1 B2 A2, once in the NMOS row and five times in the PMOS row. The group's second half is its first half mirrored with sides 1 and 2 swapped, so both halves of each pair see exactly the same set of sa and sb, and every device keeps the row's centroid. The row starts and ends on pair A's tail, and is followed at each end by a dummy gate at the row's gate pitch on the same diffusion, held off by its gate on the rail. The four dummies (XMND1, XMND2, XMPD1, XMPD2) are listed in the stage's schematic, and LVS matches them. The layout script writes the finger table that the bench reads, and it stops when the two halves of a pair see different sa and sb.

The diffusion beyond each dummy gate sits on the rail, tied in li to the tap strip with the dummy's gate. With both of its diffusions on pair A's tail, as first drawn, the extraction gave the dummy the whole tail node's junction area a second time (as=109 um2 on tail_pa, against about 4 um2 drawn beside it, while the pair fingers kept their own shares). The model bench then found the transistors' fall step at ff_hot 5 ns faster than the model, 21.8% against a limit of 20%, and 12.3% with the same extracted netlist and the dummy's area set to the drawn one (`signoff sim signoff/burvane.toml model --corner ff_hot --schematic` with that netlist in place of the stage's schematic, in scratch trees). Each dummy is then an off device between its tail and the rail. A single-device sweep at ff and 100 C gives 1.76 uA for the PMOS dummy at 0.6 V and 0.2 nA for the NMOS dummy, so the two PMOS dummies add about 3.5 uA, 4.5% of the PMOS pair A tail current at ff_hot, which every extracted row includes.

The control-pair rows were left as they are. Their drains are tied together, so an imbalance between their halves moves no differential current, and the bench gives 0.5 uV from their stress.

`make results` on commit da0ce58 gives the offsets in the table below (row stress_offset, at most 0.3 mV, build/results/extracted-tt-stress).

| common mode | offset from diffusion stress |
|---|---|
| 0.2 V | -0.068 mV |
| 0.9 V | -0.071 mV |
| VDD - 0.2 V | -0.006 mV |

The pair rows alone give 3.2 uV. The remainder comes from the stress of the tail fingers, the only other fingers in the table.

## 4 Tails

The tails are islands of two fingers that share a drain, in two rows facing one gate bus: six 5/1 NMOS fingers, the bias's unit device, and twelve 10/1 PMOS fingers, because a 20 um finger puts its far end more than 15 um from the n-tap (rule LU.3). The PMOS control tail equals the NMOS tail that it steals, so that ratio is one of counts. The NMOS control tail keeps fingers 1.05 times wider than the other NMOS tails, a ratio of widths, which stays in signoff/pending as review_tail_units. Three other tail plans were drawn and run, and the table below gives what each cost.

| tails | cost | run |
|---|---|---|
| twenty 1.6/1 NMOS and 5.5/1 PMOS units, twenty-one for each control tail | stage_gm_spread 10.3%, 19.3% and 22.7% at tt, ss_cold and ff_hot, because a narrow unit moves further with the process corner than the bias's 5/1 and 20/1 devices (NMOS tails 7% low, PMOS tails 9.6% high at ss_cold) | `signoff run signoff/input_stage.toml` on an uncommitted tree |
| twenty 2.19/1.8 NMOS and 8.69/1.33 PMOS units, twenty-one for each control tail, with an odd control unit beside a dummy | function at ss_cold 62.9 ns on the schematic and 69.1 ns extracted, settle_rise there 61.4 ns, model_agreement 19.9% at ff_hot | `make results` on a commit that did not land |
| both control tails equal to the tails they steal | model_agreement 24.2% at ff_hot, because PMOS pair B keeps some current near VDD and speeds the fall step, and offset_sigma 2.80 mV at tt | `signoff sim` of the model and offset benches on a scratch tree |

The second plan's units with the former tails' junction areas, on the schematic, still took the function bench at ss_cold to 63.0 ns, so the longer units slowed it through their gates and not their drain junctions.

The table below gives the rows that the redraw could move, before it (`make results` on 307f151) and after it (`make results` on da0ce58), and the stage's own row (the input-stage sign-off of the CI run given in the README, section 2.2). The model was fitted from block runs between the two, so its row moved for that reason as well (Burvane behavioural model, section 5).

| row | before | after |
|---|---|---|
| stage_gm_spread, tt / ss_cold / ff_hot | 8.5% / 13.2% / 21.5% | 9.3% / 8.0% / 21.0% |
| offset_sigma, 50 samples, extracted | 2.46 mV | 2.72 mV |
| settle_rise, settle_fall at ss_cold, extracted | 53.7 ns, 51.5 ns | 52.3 ns, 50.1 ns |
| function at ss_cold, extracted | 57.0 ns | 56.2 ns |
| model_agreement at tt / ss_cold / ff_hot, extracted | 5.0% / 5.3% / 3.9% | 6.9% / 6.9% / 5.4% |
| headroom at tt, extracted | 47.3 mV | 47.2 mV |

The 50-sample offset sigma moved by 0.26 mV, about the error of a 50-sample estimate. The stage's cell is 58.03 um by 114.72 um (6657 um2), against 59.15 um by 101.59 um before.
