settle: the two binding threshold steps from a settled start
* ---------------------------------------------------------------------------
* settle.sp    Rise and fall settling of the buffer into its load
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice
.include ip/burvane.spice

.param v_start=0.2 v_end=1.2
.option reltol=1e-4 vntol=1e-7

Vdd   vdd  0    {vdd}
Vsrc  src  0    pwl(0 {v_start} 20n {v_start} 20.5n {v_end})
Rs    src  in   50
xbuf  vdd  0    in out pd  burvane

* Operating points can settle on the bias core's zero-current state. A
* nodeset near its running state steers them to the working one.
.nodeset v(xbuf.xamp.xbias.ng)=0.7 v(xbuf.xamp.xbias.pg)={vdd-1.1}
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Cl    out  0    5p
Rl    out  mid  10k
Vmid  mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames

* rising step, 0.2 V to 1.2 V
save v(src) v(out) @m.xbuf.xamp.xsumming.xcpr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xamp.xsumming.xcnr.msky130_fd_pr__nfet_01v8[id]
save v(xbuf.xamp.sink_l) v(xbuf.xamp.sink_r) v(xbuf.xamp.source_l) v(xbuf.xamp.source_r) v(xbuf.xamp.xsumming.boost_p) v(xbuf.xamp.xsumming.boost_n)
tran 0.05n 320n 0 0.1n
let src = v(src)
let out = v(out)
wrdata settle_rise.txt src out
meas tran casc_p_rise min @m.xbuf.xamp.xsumming.xcpr.msky130_fd_pr__pfet_01v8_lvt[id] from=15n to=320n
meas tran casc_n_rise min @m.xbuf.xamp.xsumming.xcnr.msky130_fd_pr__nfet_01v8[id] from=15n to=320n
let rise_p = casc_p_rise*1e6
let rise_n = casc_n_rise*1e6
echo "cascode_p_rise_ua = $&rise_p"
echo "cascode_n_rise_ua = $&rise_n"

* booster state, 100 mV from the end level and 58 ns after the edge
let sink_diff = (v(xbuf.xamp.sink_r) - v(xbuf.xamp.sink_l))*1e3
let source_diff = (v(xbuf.xamp.source_r) - v(xbuf.xamp.source_l))*1e3
let boost_p = v(xbuf.xamp.xsumming.boost_p)
let boost_n = v(xbuf.xamp.xsumming.boost_n)
meas tran slew_end_rise when out=1.1 rise=1
let slew_end_rise_ns = slew_end_rise*1e9
echo "slew_end_rise_ns = $&slew_end_rise_ns"
meas tran sink_diff_rise_slew_mv find sink_diff at=$&slew_end_rise
meas tran source_diff_rise_slew_mv find source_diff at=$&slew_end_rise
meas tran boost_p_rise_slew_v find boost_p at=$&slew_end_rise
meas tran boost_n_rise_slew_v find boost_n at=$&slew_end_rise
meas tran sink_diff_rise_58ns_mv find sink_diff at=78n
meas tran source_diff_rise_58ns_mv find source_diff at=78n
meas tran boost_p_rise_58ns_v find boost_p at=78n
meas tran boost_n_rise_58ns_v find boost_n at=78n
meas tran boost_p_rise_min_v min boost_p from=15n to=320n
meas tran boost_p_rise_max_v max boost_p from=15n to=320n
meas tran boost_n_rise_min_v min boost_n from=15n to=320n
meas tran boost_n_rise_max_v max boost_n from=15n to=320n

* falling step, 1.4 V to 0.4 V
alterparam v_start=1.4
alterparam v_end=0.4
reset
save v(src) v(out) @m.xbuf.xamp.xsumming.xcpr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf.xamp.xsumming.xcnr.msky130_fd_pr__nfet_01v8[id]
save v(xbuf.xamp.sink_l) v(xbuf.xamp.sink_r) v(xbuf.xamp.source_l) v(xbuf.xamp.source_r) v(xbuf.xamp.xsumming.boost_p) v(xbuf.xamp.xsumming.boost_n)
tran 0.05n 320n 0 0.1n
let src = v(src)
let out = v(out)
wrdata settle_fall.txt src out
meas tran casc_p_fall min @m.xbuf.xamp.xsumming.xcpr.msky130_fd_pr__pfet_01v8_lvt[id] from=15n to=320n
meas tran casc_n_fall min @m.xbuf.xamp.xsumming.xcnr.msky130_fd_pr__nfet_01v8[id] from=15n to=320n
let fall_p = casc_p_fall*1e6
let fall_n = casc_n_fall*1e6
echo "cascode_p_fall_ua = $&fall_p"
echo "cascode_n_fall_ua = $&fall_n"

* booster state, 100 mV from the end level and 58 ns after the edge
let sink_diff = (v(xbuf.xamp.sink_r) - v(xbuf.xamp.sink_l))*1e3
let source_diff = (v(xbuf.xamp.source_r) - v(xbuf.xamp.source_l))*1e3
let boost_p = v(xbuf.xamp.xsumming.boost_p)
let boost_n = v(xbuf.xamp.xsumming.boost_n)
meas tran slew_end_fall when out=0.5 fall=1
let slew_end_fall_ns = slew_end_fall*1e9
echo "slew_end_fall_ns = $&slew_end_fall_ns"
meas tran sink_diff_fall_slew_mv find sink_diff at=$&slew_end_fall
meas tran source_diff_fall_slew_mv find source_diff at=$&slew_end_fall
meas tran boost_p_fall_slew_v find boost_p at=$&slew_end_fall
meas tran boost_n_fall_slew_v find boost_n at=$&slew_end_fall
meas tran sink_diff_fall_58ns_mv find sink_diff at=78n
meas tran source_diff_fall_58ns_mv find source_diff at=78n
meas tran boost_p_fall_58ns_v find boost_p at=78n
meas tran boost_n_fall_58ns_v find boost_n at=78n
meas tran boost_p_fall_min_v min boost_p from=15n to=320n
meas tran boost_p_fall_max_v max boost_p from=15n to=320n
meas tran boost_n_fall_min_v min boost_n from=15n to=320n
meas tran boost_n_fall_max_v max boost_n from=15n to=320n

* ---------------------------------------------------------------------------
* DC levels
* ---------------------------------------------------------------------------

* The detector takes each step's final value from an operating point with
* the input held at the step's end level, so the levels here follow v_end.
* A failed operating point falls back to a transient one at the sources'
* time-zero values, and a tight Newton tolerance fails at some levels at
* ss_cold_rc_low. Each level is tried again with reltol 1e-3 and vntol
* 1e-6, which gave the same levels to the microvolt where both converged.
alter vsrc dc = 1.2
op
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let missed = abs(v(src) - 1.2)
if iref < 2u | missed > 1u
  option reltol=1e-3 vntol=1e-6
  op
  option reltol=1e-4 vntol=1e-7
  let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let missed = abs(v(src) - 1.2)
end
if iref < 2u | missed > 1u
  echo "error: no operating point at 1.2 V with bias current"
  quit 1
end
let level = v(src)
let offset = (v(out) - v(src)) * 1e6
echo "# name, input in V, out less input in uV" > settle_dc.txt
echo "rise $&level $&offset" >> settle_dc.txt

alter vsrc dc = 0.4
op
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let missed = abs(v(src) - 0.4)
if iref < 2u | missed > 1u
  option reltol=1e-3 vntol=1e-6
  op
  option reltol=1e-4 vntol=1e-7
  let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let missed = abs(v(src) - 0.4)
end
if iref < 2u | missed > 1u
  echo "error: no operating point at 0.4 V with bias current"
  quit 1
end
let level = v(src)
let offset = (v(out) - v(src)) * 1e6
echo "fall $&level $&offset" >> settle_dc.txt

.endc
.end
