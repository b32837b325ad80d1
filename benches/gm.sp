gm: input-stage transconductance over the common-mode range, in the buffer
* ---------------------------------------------------------------------------
* gm.sp    Input gm against common mode, summing stage as the load
* ---------------------------------------------------------------------------

* The buffer is built from its blocks so the four fold currents can be read.
* The feedback wire is a 1 GH inductor with inn held to ground by 1 F, so
* the loop is closed at DC and open at the probe frequency. The probe runs
* at 1 MHz, where the Miller capacitors hold the output gates, so the fold
* nodes stay at a low impedance as they do in closed loop.

Vdd   vdd   0     {vdd}
Vcm   src   0     dc 0 ac 1
Rs    src   inp   50

xbias    vdd 0 pd vbn vbp vbnc vbpc pdb                                             bias
xinput   vdd 0 inp inn vbn vbp sink_l_i sink_r_i source_l_i source_r_i              input_stage
xsumming vdd 0 pd pdb vbn vbp vbpc vbnc sink_l sink_r source_l source_r sink_r source_r gate_p gate_n  summing_stage
xoutput  vdd 0 pd pdb vbn vbp gate_p gate_n out                                     output_stage

* fold current sense
Vsl   sink_l      sink_l_i    0
Vsr   sink_r      sink_r_i    0
Vol   source_l_i  source_l    0
Vor   source_r_i  source_r    0

Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50

Lfb   out   inn   1g
Cac   inn   0     1

* estimated wire load, as in the buffer
CWBN  vbn   0     20f
CWBP  vbp   0     20f
CWNC  vbnc  0     20f
CWPC  vbpc  0     20f
CWPB  pdb   0     20f

Cl    out   0     5p
Rl    out   mid   10k
Vmid  mid   0     {vdd/2}

.control
op
let supply = v(vdd)
setplot const
let vsupply = op1.supply
let npoints = floor(vsupply/5m + 0.5) + 1
let vcm = vector(npoints)*5m
let vcm[npoints - 1] = vsupply
let gm = vector(npoints)
let dv = vector(npoints)
let failed = 0
destroy all

* sweep
let k = 0
while k < npoints
  let level = const.vcm[k]
  alter vcm dc = $&level
  op
  let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  if iref < 2u
    let const.failed = const.failed + 1
  end
  * DC input left by the loop, large at the rails where out cannot follow
  let const.dv[k] = v(inp) - v(inn)
  ac lin 1 1meg 1meg
  let vid = v(inp) - v(inn)
  let const.gm[k] = real((i(vsr) - i(vsl) + i(vol) - i(vor))/vid)
  destroy all
  let k = k + 1
end

if failed > 0
  echo "error: $&failed operating points without bias current"
  quit 1
end

setplot const
setscale vcm
set wr_singlescale
set wr_vecnames
wrdata gm.txt gm dv
.endc
.end
