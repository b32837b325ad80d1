wake: wake-up of the buffer from power-down into its load
* ---------------------------------------------------------------------------
* wake.sp    Wake-up from power-down, second cycle and supply ramp
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice
.include ip/burvane.spice

.option reltol=1e-4 vntol=1e-7

* ---------------------------------------------------------------------------
* Supply, input and power-down pin
* ---------------------------------------------------------------------------

* pd falls at t_fall and, for the second cycle, rises again at t_rise and
* falls for good at t_again. With ramp = 1 the supply rises from zero in
* t_ramp with pd following it, so pd is high all through the ramp.
.param v_in = 0.2
.param ramp = 0
.param t_ramp = 0.1u
.param t_fall = 0.5u
.param t_rise = 100u
.param t_again = 101u
.param t_edge = 1n

Vdd   vdd    0    pwl(0 {ramp ? 0 : vdd} {t_ramp} {vdd})
Vsrc  src    0    {v_in}
Rs    src    in   50
xbuf  vdd    0    in out pd  burvane

* Operating points can settle on the bias core's zero-current state. A
* nodeset near its running state steers them to the working one.
.nodeset v(xbuf.xamp.xbias.ng)=0.7 v(xbuf.xamp.xbias.pg)={vdd-1.1}
Vpd   pdsrc  0    pwl(0 {ramp ? 0 : vdd} {t_ramp} {vdd}
+                     {t_fall} {vdd} {t_fall + t_edge} 0
+                     {t_rise} 0 {t_rise + t_edge} {vdd}
+                     {t_again} {vdd} {t_again + t_edge} 0)
Rpd   pdsrc  pd   50

* ---------------------------------------------------------------------------
* Threshold line
* ---------------------------------------------------------------------------

Cl    out    0    5p
Rl    out    mid  10k
Vmid  mid    0    pwl(0 {ramp ? 0 : vdd/2} {t_ramp} {vdd/2})

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Power-down state
* ---------------------------------------------------------------------------

* The operating point with pd high is the state the wake-up starts from. The
* line current is read from the load resistor, because the capacitor carries
* none at DC.
op
let top = v(vdd) - 0.2
let pd_supply_ua = -i(vdd) * 1e6
let pd_out_ua = abs(@rl[i]) * 1e6
let pd_line_offset_mv = (v(out) - v(mid)) * 1e3
let pd_iref_na = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] * 1e9
let pd_gate_p_v = v(xbuf.xamp.gate_p)
let pd_gate_n_v = v(xbuf.xamp.gate_n)
set top = "$&top"
set pd_supply_ua = "$&pd_supply_ua"
set pd_out_ua = "$&pd_out_ua"
echo "pd_line_offset_mv = $&pd_line_offset_mv"
echo "pd_iref_na = $&pd_iref_na"
echo "pd_gate_p_v = $&pd_gate_p_v"
echo "pd_gate_n_v = $&pd_gate_n_v"
destroy all

alterparam v_in = $top
reset
op
let supply_high_ua = -i(vdd) * 1e6
let out_high_ua = abs(@rl[i]) * 1e6
let pd_supply_ua = $pd_supply_ua
if supply_high_ua > pd_supply_ua
  let pd_supply_ua = supply_high_ua
end
let pd_out_ua = $pd_out_ua
if out_high_ua > pd_out_ua
  let pd_out_ua = out_high_ua
end
echo "pd_supply_ua = $&pd_supply_ua"
echo "pd_out_ua = $&pd_out_ua"
destroy all

* ---------------------------------------------------------------------------
* First wake-up at VDD - 0.2 V, then at 0.2 V
* ---------------------------------------------------------------------------

save v(pd) v(out) i(vdd) v(xbuf.xamp.vbn) v(xbuf.xamp.vbp) v(xbuf.xamp.vbnc) v(xbuf.xamp.vbpc) v(xbuf.xamp.gate_p) v(xbuf.xamp.gate_n)
tran 1n 4.5u 0 2n
let pd = v(pd)
let out = v(out)
let isupply = -i(vdd)
wrdata wake_high.txt pd out isupply
destroy all

alterparam v_in = 0.2
reset
save v(pd) v(out) i(vdd) v(xbuf.xamp.vbn) v(xbuf.xamp.vbp) v(xbuf.xamp.vbnc) v(xbuf.xamp.vbpc) v(xbuf.xamp.gate_p) v(xbuf.xamp.gate_n)
tran 1n 4.5u 0 2n
let pd = v(pd)
let out = v(out)
let isupply = -i(vdd)
wrdata wake.txt pd out isupply
wrdata wake_lines.txt v(xbuf.xamp.vbn) v(xbuf.xamp.vbp) v(xbuf.xamp.vbnc) v(xbuf.xamp.vbpc) v(xbuf.xamp.gate_p) v(xbuf.xamp.gate_n)

* A rough settling instant places the second power-down, whose rise must
* come within 1 us of the first wake-up's end. The post script measures
* every wake-up and checks that placement.
meas tran final avg v(out) from=4.49u to=4.5u
let outside = abs(v(out) - final) gt 1m
let late = time * outside
meas tran settled max late
let t_rise = settled + 0.5u
let t_again = t_rise + 0.5u
let t_stop = t_again + 4u
set t_rise = "$&t_rise"
set t_again = "$&t_again"
set t_stop = "$&t_stop"
destroy all

* ---------------------------------------------------------------------------
* Second power-down at 0.2 V
* ---------------------------------------------------------------------------

alterparam t_rise = $t_rise
alterparam t_again = $t_again
reset
save v(pd) v(out) i(vdd)
tran 1n $t_stop 0 2n
let pd = v(pd)
let out = v(out)
let isupply = -i(vdd)
wrdata wake_cycle.txt pd out isupply
destroy all

* ---------------------------------------------------------------------------
* Supply ramp with pd high, released 2 us after it
* ---------------------------------------------------------------------------

alterparam t_rise = 100u
alterparam t_again = 101u
alterparam ramp = 1
alterparam t_ramp = 2u
alterparam t_fall = 4u
reset
save v(pd) v(out) i(vdd)
tran 1n 8u 0 2n uic
let pd = v(pd)
let out = v(out)
let isupply = -i(vdd)
wrdata wake_ramp.txt pd out isupply

* ---------------------------------------------------------------------------
* DC levels
* ---------------------------------------------------------------------------

* The detector takes each wake-up's final value from an operating point at
* full supply with pd low and the input at its level. The second cycle and
* the supply ramp end at 0.2 V as the first wake-up does.
* A failed operating point falls back to a transient one at the sources'
* time-zero values, and a tight Newton tolerance fails at some levels at
* ss_cold_rc_low. Each level is tried again with reltol 1e-3 and vntol
* 1e-6, which gave the same levels to the microvolt where both converged.
destroy all
let supply = $top + 0.2
let line = supply / 2
set supply = "$&supply"
set line = "$&line"
alter vdd dc = $supply
alter vmid dc = $line
alter vpd dc = 0
alter vsrc dc = 0.2
save v(src) v(out)
op
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let missed = abs(v(src) - 0.2)
if iref < 2u | missed > 1u
  option reltol=1e-3 vntol=1e-6
  op
  option reltol=1e-4 vntol=1e-7
  let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let missed = abs(v(src) - 0.2)
end
if iref < 2u | missed > 1u
  echo "error: no operating point at 0.2 V with bias current"
  quit 1
end
let level = v(src)
let offset = (v(out) - v(src)) * 1e6
echo "# name, input in V, out less input in uV" > wake_dc.txt
echo "low $&level $&offset" >> wake_dc.txt
echo "second $&level $&offset" >> wake_dc.txt
echo "ramp $&level $&offset" >> wake_dc.txt

alter vsrc dc = $top
op
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let missed = abs(v(src) - $top)
if iref < 2u | missed > 1u
  option reltol=1e-3 vntol=1e-6
  op
  option reltol=1e-4 vntol=1e-7
  let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let missed = abs(v(src) - $top)
end
if iref < 2u | missed > 1u
  echo "error: no operating point at $top V with bias current"
  quit 1
end
let level = v(src)
let offset = (v(out) - v(src)) * 1e6
echo "high $&level $&offset" >> wake_dc.txt
.endc
.end
