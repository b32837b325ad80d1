output_ac: output pole of the buffer into its load
* ---------------------------------------------------------------------------
* output_ac.sp    Open-loop response and output pole at three common modes
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice

* region 0, 1, 2: common mode 0.2 V, 0.9 V, VDD - 0.2 V
.param region = 1
.param vcm = {region == 0 ? 0.2 : region == 1 ? 0.9 : vdd - 0.2}

Vdd   vdd   0     {vdd}
Vsrc  src   0     dc {vcm} ac 1
Rs    src   inp   50

* loop closed at DC through 1 GH, open at AC with inn held by 1 F
xamp  vdd   0     inp inn out pd  burvane_amp
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Lfb   out   inn   1g
Cac   inn   0     1

Cl    out   0     5p
Rl    out   mid   10k
Vmid  mid   0     {vdd/2}

.control
* The output pole is read where the open-loop phase has fallen 45 degrees
* past the dominant pole's 90. The unity-gain frequency comes from the same
* response. With inn held here rather than loading out, it reads up to 8%
* above the loop bench's, so the printed ratio errs low.
set names = ( low mid high )
let region = 0
foreach name $names
  alterparam region = $&region
  reset

  * A failed meas keeps the last value it found, so the old plots go first.
  destroy all
  ac dec 50 1 10g
  let gain = v(out)/(v(inp) - v(inn))
  let phase = unwrap(ph(gain))*180/pi
  let magnitude = mag(gain)
  meas ac pole_hz when phase=-135
  meas ac ugf_hz when magnitude=1 fall=1
  let pole_mhz = pole_hz*1e-6
  let ugf_mhz = ugf_hz*1e-6
  let ratio = pole_hz/ugf_hz
  echo "output_pole_{$name}_mhz = $&pole_mhz"
  echo "ugf_{$name}_mhz = $&ugf_mhz"
  echo "pole_over_ugf_{$name} = $&ratio"
  let region = region + 1
end
.endc
.end
