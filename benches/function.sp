function: the whole buffer from a supply ramp through its threshold steps
* ---------------------------------------------------------------------------
* function.sp    Power-up and threshold steps of the whole buffer
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice
.include ip/burvane.spice

.option reltol=1e-4 vntol=1e-7

* ---------------------------------------------------------------------------
* Supply ramp and threshold steps
* ---------------------------------------------------------------------------

* The supply ramps in 2 us from zero with every node at zero (uic). The input
* holds 0.2 V through power-up, then steps every 250 ns with 0.5 ns edges:
* the two binding steps, then 1 V steps that end 0.15 V from either rail.
.param high_low = {vdd-1.15}
.param high_top = {vdd-0.15}

Vdd   vdd  0    pwl(0 0 2u {vdd})
Vsrc  src  0    pwl(0 0.2
+                   6.0000u 0.2        6.0005u 1.2
+                   6.2500u 1.2        6.2505u 1.4
+                   6.5000u 1.4        6.5005u 0.4
+                   6.7500u 0.4        6.7505u 0.15
+                   7.0000u 0.15       7.0005u 1.15
+                   7.2500u 1.15       7.2505u 0.15
+                   7.5000u 0.15       7.5005u {high_low}
+                   7.7500u {high_low} 7.7505u {high_top}
+                   8.0000u {high_top} 8.0005u {high_low})
Rs    src  in   50

* ---------------------------------------------------------------------------
* Buffer and threshold line
* ---------------------------------------------------------------------------

xbuf  vdd  0    in out pd  burvane

* Operating points can settle on the bias core's zero-current state. A
* nodeset near its running state steers them to the working one.
.nodeset v(xbuf.xamp.xbias.ng)=0.75 v(xbuf.xamp.xbias.pg)={vdd-1.15} v(xbuf.xamp.vbn)=0.78
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Cl    out  0    5p
* 10 kohm to VDD/2 as its Thevenin pair, so the line follows the ramp
Rl    out  vdd  20k
Rg    out  0    20k

.control
set wr_singlescale
set wr_vecnames
save v(src) v(out) v(vdd)
tran 0.5n 8.25u 0 1n uic
let src = v(src)
let out = v(out)
wrdata function.txt src out
meas tran out_powered find v(out) at=5.99u
echo "out_at_step_v = $&out_powered"

* The detector takes each step's final value from an operating point at
* full supply with the input held at the step's end level.
* A failed operating point falls back to a transient one at the sources'
* time-zero values, and a tight Newton tolerance fails at some levels at
* ss_cold_rc_low. Each level is tried again with reltol 1e-3 and vntol
* 1e-6, which gave the same levels to the microvolt where both converged.
let supply = v(vdd)[length(v(vdd)) - 1]
let high_low = supply - 1.15
let high_top = supply - 0.15
set supply = "$&supply"
set high_low = "$&high_low"
set high_top = "$&high_top"
alter vdd dc = $supply
echo "# name, input in V, out less input in uV" > function_dc.txt
foreach level 0.2 1.2 1.4 0.4 0.15 1.15 $high_low $high_top
  alter vsrc dc = $level
  op
  let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let missed = abs(v(src) - $level)
  if iref < 2u | missed > 1u
    option reltol=1e-3 vntol=1e-6
    op
    option reltol=1e-4 vntol=1e-7
    let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
    let missed = abs(v(src) - $level)
  end
  if iref < 2u | missed > 1u
    echo "error: no operating point at $level V with bias current"
    quit 1
  end
  let input = v(src)
  let offset = (v(out) - v(src)) * 1e6
  echo "level $&input $&offset" >> function_dc.txt
end
.endc
.end
