rail: 1 V steps that leave a rail after the input has sat on it
* ---------------------------------------------------------------------------
* rail.sp    Steps off either rail after a long hold on it
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice
.include ip/burvane.spice

.option reltol=1e-4 vntol=1e-7

* ---------------------------------------------------------------------------
* Supply ramp and step
* ---------------------------------------------------------------------------

* The supply ramps in 2 us from zero with every node at zero (uic), and the
* input sits on a rail through the ramp and 4 us more before it takes one
* 1 V step. An operating point on the rail is not the same start: the
* internal nodes reach their rail state only over microseconds.
.param top=0 t_step=6u

Vdd   vdd  0    pwl(0 0 2u {vdd})
Vsrc  src  0    pwl(0 0 2u {top*vdd} {t_step} {top*vdd} {t_step+0.5n} {top*(vdd-2) + 1})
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

* input at 0 V, then 0 V to 1 V
save v(src) v(out) v(vdd) v(xbuf.xamp.gate_p) v(xbuf.xamp.gate_n) v(xbuf.xamp.xsumming.boost_p) v(xbuf.xamp.xsumming.boost_n)
tran 0.5n 6.6u 0 1n uic
let src = v(src)
let out = v(out)
wrdata rail_low.txt src out

* internal nodes on the rail, 10 ns before the step
meas tran out_rail find v(out) at=5.99u
meas tran gate_p find v(xbuf.xamp.gate_p) at=5.99u
meas tran gate_n find v(xbuf.xamp.gate_n) at=5.99u
meas tran boost_p find v(xbuf.xamp.xsumming.boost_p) at=5.99u
meas tran boost_n find v(xbuf.xamp.xsumming.boost_n) at=5.99u
let out_rail_mv = out_rail * 1e3
echo "out_rail_low_mv = $&out_rail_mv"
echo "gate_p_low_v = $&gate_p"
echo "gate_n_low_v = $&gate_n"
echo "boost_p_low_v = $&boost_p"
echo "boost_n_low_v = $&boost_n"

* input at VDD, then VDD to VDD - 1 V
alterparam top=1
reset
save v(src) v(out) v(vdd) v(xbuf.xamp.gate_p) v(xbuf.xamp.gate_n) v(xbuf.xamp.xsumming.boost_p) v(xbuf.xamp.xsumming.boost_n)
tran 0.5n 6.6u 0 1n uic
let src = v(src)
let out = v(out)
wrdata rail_high.txt src out

* internal nodes on the rail, 10 ns before the step
meas tran out_rail find v(out) at=5.99u
meas tran supply find v(vdd) at=5.99u
meas tran gate_p find v(xbuf.xamp.gate_p) at=5.99u
meas tran gate_n find v(xbuf.xamp.gate_n) at=5.99u
meas tran boost_p find v(xbuf.xamp.xsumming.boost_p) at=5.99u
meas tran boost_n find v(xbuf.xamp.xsumming.boost_n) at=5.99u
let out_rail_mv = (supply - out_rail) * 1e3
echo "out_rail_high_mv = $&out_rail_mv"
echo "gate_p_high_v = $&gate_p"
echo "gate_n_high_v = $&gate_n"
echo "boost_p_high_v = $&boost_p"
echo "boost_n_high_v = $&boost_n"

* ---------------------------------------------------------------------------
* DC levels
* ---------------------------------------------------------------------------

* The detector takes each step's final value from an operating point at
* full supply with the input held at the step's end level.
* A failed operating point falls back to a transient one at the sources'
* time-zero values, and a tight Newton tolerance fails at some levels at
* ss_cold_rc_low. Each level is tried again with reltol 1e-3 and vntol
* 1e-6, which gave the same levels to the microvolt where both converged.
let supply = v(vdd)[length(v(vdd)) - 1]
let high_end = supply - 1
set supply = "$&supply"
set high_end = "$&high_end"
alter vdd dc = $supply
echo "# name, input in V, out less input in uV" > rail_dc.txt
foreach level 1 $high_end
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
  echo "level $&input $&offset" >> rail_dc.txt
end
.endc
.end
