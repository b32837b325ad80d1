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
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Cl    out  0    5p
Rl    out  mid  10k
Vmid  mid  0    {vdd/2}

.control
set wr_singlescale
set wr_vecnames

* rising step, 0.2 V to 1.2 V
save v(src) v(out) @m.xbuf.xamp.xsumming.xcpr.msky130_fd_pr__pfet_01v8[id] @m.xbuf.xamp.xsumming.xcnr.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 320n 0 0.1n
let src = v(src)
let out = v(out)
wrdata settle_rise.txt src out
meas tran casc_p_rise min @m.xbuf.xamp.xsumming.xcpr.msky130_fd_pr__pfet_01v8[id] from=15n to=320n
meas tran casc_n_rise min @m.xbuf.xamp.xsumming.xcnr.msky130_fd_pr__nfet_01v8[id] from=15n to=320n
let rise_p = casc_p_rise*1e6
let rise_n = casc_n_rise*1e6
echo "cascode_p_rise_ua = $&rise_p"
echo "cascode_n_rise_ua = $&rise_n"

* falling step, 1.4 V to 0.4 V
alterparam v_start=1.4
alterparam v_end=0.4
reset
save v(src) v(out) @m.xbuf.xamp.xsumming.xcpr.msky130_fd_pr__pfet_01v8[id] @m.xbuf.xamp.xsumming.xcnr.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 320n 0 0.1n
let src = v(src)
let out = v(out)
wrdata settle_fall.txt src out
meas tran casc_p_fall min @m.xbuf.xamp.xsumming.xcpr.msky130_fd_pr__pfet_01v8[id] from=15n to=320n
meas tran casc_n_fall min @m.xbuf.xamp.xsumming.xcnr.msky130_fd_pr__nfet_01v8[id] from=15n to=320n
let fall_p = casc_p_fall*1e6
let fall_n = casc_n_fall*1e6
echo "cascode_p_fall_ua = $&fall_p"
echo "cascode_n_fall_ua = $&fall_n"

* ---------------------------------------------------------------------------
* DC levels
* ---------------------------------------------------------------------------

* The detector takes each step's final value from an operating point with
* the input held at the step's end level, so the levels here follow v_end.
alter vsrc dc = 1.2
op
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
if iref < 2u
  echo "error: DC level at 1.2 V without bias current"
  quit 1
end
let level = v(src)
let offset = (v(out) - v(src)) * 1e6
echo "# name, input in V, out less input in uV" > settle_dc.txt
echo "rise $&level $&offset" >> settle_dc.txt

alter vsrc dc = 0.4
op
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
if iref < 2u
  echo "error: DC level at 0.4 V without bias current"
  quit 1
end
let level = v(src)
let offset = (v(out) - v(src)) * 1e6
echo "fall $&level $&offset" >> settle_dc.txt

.endc
.end
