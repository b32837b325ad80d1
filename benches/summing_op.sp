summing_op: left and right branch operating point of the summing stage
* ---------------------------------------------------------------------------
* summing_op.sp    Summing-stage operating point in the buffer
* ---------------------------------------------------------------------------

.include ip/burvane_amp.spice
.include ip/burvane.spice

Vdd   vdd  0    {vdd}
Vin   src  0    {vdd/2}
Rs    src  in   50
xbuf  vdd  0    in out pd  burvane
Vpd   pdsrc  0    0
Rpd   pdsrc  pd   50
Cl    out  0    5p
Rl    out  mid  10k
Vmid  mid  0    {vdd/2}

* Tail replica on vbn, because the drawn stage's devices lose their names
* in extraction
Etail   gtail  0  xbuf.xamp.vbn 0  1
Vtail   dtail  0  0.3
XMTAIL  dtail  gtail 0 0  sky130_fd_pr__nfet_01v8  W=30 L=1 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48

.control
op
let iref = @m.xbuf.xamp.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
if iref < 2u
  echo "error: operating point without bias current"
  quit 1
end
let i_float_n = @m.xbuf.xamp.xsumming.xfn.msky130_fd_pr__nfet_01v8_lvt[id]
let i_float_p = @m.xbuf.xamp.xsumming.xfp.msky130_fd_pr__pfet_01v8_lvt[id]
let if_ua = (i_float_n + i_float_p)*1e6
let iab_ua = (@m.xbuf.xamp.xoutput.xabn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbuf.xamp.xoutput.xabp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let iq_ua = @m.xbuf.xamp.xoutput.xon.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let iqp_ua = @m.xbuf.xamp.xoutput.xop.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let top_l = v(xbuf.xamp.xsumming.top_l)
let bot_l = v(xbuf.xamp.xsumming.bot_l)
let float_vds = top_l - bot_l
let gate_p = v(xbuf.xamp.gate_p)
let gate_n = v(xbuf.xamp.gate_n)
let err_mv = (v(out) - v(in))*1e3
let idd_ma = -i(vdd)*1e3
let tail_ua = -i(vtail)*1e6
let if_over_it = if_ua/tail_ua
let float_n_ua = i_float_n*1e6
let float_p_ua = i_float_p*1e6
let cascode_p_ua = @m.xbuf.xamp.xsumming.xcpr.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let cascode_n_ua = @m.xbuf.xamp.xsumming.xcnr.msky130_fd_pr__nfet_01v8[id]*1e6
let fold_top_v = v(xbuf.xamp.sink_r)
let fold_bottom_v = v(xbuf.xamp.source_r)
echo "if_ua = $&if_ua"
echo "float_n_ua = $&float_n_ua"
echo "float_p_ua = $&float_p_ua"
echo "class_ab_ua = $&iab_ua"
echo "cascode_p_ua = $&cascode_p_ua"
echo "cascode_n_ua = $&cascode_n_ua"
echo "iq_n_ua = $&iq_ua"
echo "iq_p_ua = $&iqp_ua"
echo "top_l_v = $&top_l"
echo "bot_l_v = $&bot_l"
echo "float_vds_v = $&float_vds"
echo "gate_p_v = $&gate_p"
echo "gate_n_v = $&gate_n"
echo "fold_top_v = $&fold_top_v"
echo "fold_bottom_v = $&fold_bottom_v"
echo "idd_ma = $&idd_ma"
echo "tail_ua = $&tail_ua"
echo "if_over_it = $&if_over_it"
.endc
.end
