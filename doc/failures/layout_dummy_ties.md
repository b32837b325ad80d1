# Input stage layout: dummy fingers left floating

## 1 Failure

The first GDS from layout/input_stage.py did not match the schematic in `signoff extract signoff/input_stage.toml input_stage`. The layout held 8 nfet_01v8_lvt and 8 pfet_01v8_lvt against 6 of each in the schematic, and 28 nets against 16. Each of the four dummy fingers came out with its gate and both diffusions on nets of their own, with only its body on vdd or vss, so LVS could not drop it as a shorted device.

## 2 Cause

The li ties that join a dummy's gate head and diffusions to the tap strip were drawn up to the diffusion edge. The li over a diffusion contact column started 15 nm inside that edge, because the contacts were centred in the finger and the li was drawn only 80 nm beyond the outer contacts. The ties and the contact li therefore never touched.

## 3 Fix

The li over every diffusion contact column now runs from 20 nm outside the diffusion at each end, and the ties reach 300 nm into the finger. After the fix the same command matched, and `signoff run signoff/input_stage.toml --only drc,lvs,pex` reported 18 devices and 10 ports matching.
