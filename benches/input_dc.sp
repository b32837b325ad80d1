input_dc: gm of the input stage against common mode
* ----------------------------------------------------------------------------
* input_dc.sp    Input stage gm versus common mode
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vdd   vdd       0   {vdd}
Vivdd vdd       vdd_stage 0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

Xbias vdd 0 pd vbn vbp vbnc vbpc pdb bias
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50

* ----------------------------------------------------------------------------
* Input drive
* ----------------------------------------------------------------------------

Vcm   cm        0   {vdd/2}
Vhp   cmp       cm  0.5m
Vhn   cm        cmn 0.5m
Rsp   cmp       inp 50
Rsn   cmn       inn 50

* ----------------------------------------------------------------------------
* Output fixture
* ----------------------------------------------------------------------------

* Bench fixture. These sources hold the fold nodes where the summing stage
* holds them, and measure the branch currents.
Vsl   sink_l    0   {vdd-0.25}
Vsr   sink_r    0   {vdd-0.25}
Vol   source_l  0   0.25
Vor   source_r  0   0.25

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

Xin vdd_stage 0 inp inn vbn vbp sink_l sink_r source_l source_r input_stage

.control
save v(cm) v(vdd) i(vivdd) i(vsl) i(vsr) i(vol) i(vor)
+ v(xin.tail_na) v(xin.tail_nb) v(xin.tail_nc)
+ v(xin.tail_pa) v(xin.tail_pb) v(xin.tail_pc)

* operating point check
op
let vsup = v(vdd)
let half = vsup/2
let istage_ua = i(vivdd)*1e6
set vsupply = "$&vsup"
set vhalf = "$&half"
set istage = "$&istage_ua"
if istage_ua < 100
  echo "error: operating point failed, stage current $istage uA"
  quit 1
end

* sweeps at both signs of vid
dc Vcm 0 $vsupply 2.5m
alter Vhp dc = -0.5m
alter Vhn dc = -0.5m
dc Vcm 0 $vsupply 2.5m

* gm from the two sweeps
setplot new
let vcm = dc1.v(cm)
let ipos = dc1.i(vsl) - dc1.i(vsr) + dc1.i(vol) - dc1.i(vor)
let ineg = dc2.i(vsl) - dc2.i(vsr) + dc2.i(vol) - dc2.i(vor)
let gm = (ipos - ineg)/2m
setscale vcm
let npoints = length(gm)
let nexpected = floor($vsupply/2.5m + 0.5) + 1
if npoints < nexpected
  echo "error: sweep stopped early"
  quit 1
end

* figures
let gmax = vecmax(gm)
let gmin = vecmin(gm)
let gm_spread_pct = (gmax/gmin - 1)*100
let gm_min_us = gmin*1e6
let gm_max_us = gmax*1e6
let imid = floor($vhalf/2.5m + 0.5)
let gm_mid_us = gm[imid]*1e6
echo "gm_spread_pct = $&gm_spread_pct"
echo "gm_min_us = $&gm_min_us"
echo "gm_max_us = $&gm_max_us"
echo "gm_mid_us = $&gm_mid_us"
echo "i_stage_ua = $istage"

* tail nodes at the rails
let last = npoints - 1
foreach node tail_na tail_nb tail_nc tail_pa tail_pb tail_pc
  let vlow = dc1.v(xin.$node)[0]
  let vhigh = dc1.v(xin.$node)[last]
  echo v_cm0_$node = $&vlow
  echo v_cmvdd_$node = $&vhigh
end

set wr_singlescale
set wr_vecnames
wrdata gm.txt gm
quit 0
.endc

.end
