// ---------------------------------------------------------------------------
// burvane.va    Behavioural model of the Burvane buffer
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module burvane_model(vdd, vss, in, out, pd);

inout vdd, vss, in, out, pd;
electrical vdd, vss, in, out, pd;
electrical gate, comp, lag;

// ---------------------------------------------------------------------------
// Input stage gm, 17 points from 0 V to span
// ---------------------------------------------------------------------------

parameter real span = 1.8    from (0:inf);
parameter real gm0  = 1.2e-3 from (0:inf);
parameter real gm1  = 1.2e-3 from (0:inf);
parameter real gm2  = 1.2e-3 from (0:inf);
parameter real gm3  = 1.2e-3 from (0:inf);
parameter real gm4  = 1.2e-3 from (0:inf);
parameter real gm5  = 1.2e-3 from (0:inf);
parameter real gm6  = 1.2e-3 from (0:inf);
parameter real gm7  = 1.2e-3 from (0:inf);
parameter real gm8  = 1.2e-3 from (0:inf);
parameter real gm9  = 1.2e-3 from (0:inf);
parameter real gm10 = 1.2e-3 from (0:inf);
parameter real gm11 = 1.2e-3 from (0:inf);
parameter real gm12 = 1.2e-3 from (0:inf);
parameter real gm13 = 1.2e-3 from (0:inf);
parameter real gm14 = 1.2e-3 from (0:inf);
parameter real gm15 = 1.2e-3 from (0:inf);
parameter real gm16 = 1.2e-3 from (0:inf);

// ---------------------------------------------------------------------------
// Slew currents
// ---------------------------------------------------------------------------

parameter real islew_rise = 120e-6 from (0:inf);
parameter real islew_fall = 120e-6 from (0:inf);

// ---------------------------------------------------------------------------
// Small signal at three output levels
// ---------------------------------------------------------------------------

parameter real level_low  = 0.2 from [0:inf);
parameter real level_mid  = 0.9 from (level_low:inf);
parameter real level_high = 1.6 from (level_mid:inf);

parameter real r1_low     = 2e6     from (0:inf);
parameter real r1_mid     = 2e6     from (0:inf);
parameter real r1_high    = 2e6     from (0:inf);
parameter real c1_low     = 1e-12   from [0:inf);
parameter real c1_mid     = 1e-12   from [0:inf);
parameter real c1_high    = 1e-12   from [0:inf);
parameter real cc_low     = 2.6e-12 from (0:inf);
parameter real cc_mid     = 2.6e-12 from (0:inf);
parameter real cc_high    = 2.6e-12 from (0:inf);
parameter real rz_low     = 2e3     from (0:inf);
parameter real rz_mid     = 2e3     from (0:inf);
parameter real rz_high    = 2e3     from (0:inf);
parameter real gmout_low  = 10e-3   from (0:inf);
parameter real gmout_mid  = 10e-3   from (0:inf);
parameter real gmout_high = 10e-3   from (0:inf);
parameter real rout_low   = 20e3    from (0:inf);
parameter real rout_mid   = 20e3    from (0:inf);
parameter real rout_high  = 20e3    from (0:inf);
parameter real delay_low  = 0.5e-9  from [0:inf);
parameter real delay_mid  = 0.5e-9  from [0:inf);
parameter real delay_high = 0.5e-9  from [0:inf);
parameter real cin_low    = 1e-12   from [0:inf);
parameter real cin_mid    = 1e-12   from [0:inf);
parameter real cin_high   = 1e-12   from [0:inf);

// ---------------------------------------------------------------------------
// Output rails and power-down
// ---------------------------------------------------------------------------

parameter real rail_low  = 0.02 from [0:inf);
parameter real rail_high = 0.02 from [0:inf);
parameter real knee      = 0.01 from (0:inf);
parameter real pd_width  = 0.05 from (0:inf);

// Gate excursion of the output pair. A soft clamp holds it, so that an
// overdriven first stage cannot charge the gate to hundreds of volts.
parameter real gate_swing = 1.0  from (0:inf);
parameter real gate_clamp = 1e-3 from (0:inf);

// Smoothstep between neighbouring levels. Its slope is zero at each level,
// so a small-signal run at a fitted level sees the table value alone.
analog function real level_blend;
    input position, low, mid, high, first, second, third;
    real position, low, mid, high, first, second, third, t;
    begin
        if (position <= mid) begin
            t = min(max((position - low) / (mid - low), 0.0), 1.0);
            level_blend = first + (second - first) * t * t * (3.0 - 2.0 * t);
        end else begin
            t = min(max((position - mid) / (high - mid), 0.0), 1.0);
            level_blend = second + (third - second) * t * t * (3.0 - 2.0 * t);
        end
    end
endfunction

real supply, vcm, position, gm, vd, i1, drive, enable;
real room_high, room_low, source_share, ioutput, vg, scale;
real level, r1, c1, cc, rz, gmout, rout, delay, cin;

analog begin
    supply = V(vdd, vss);
    vcm    = V(in, vss);

    // gm table, linear between points
    position = min(max(vcm / span * 16.0, 0.0), 16.0);
    gm = gm0  * max(0.0, 1.0 - abs(position -  0.0))
       + gm1  * max(0.0, 1.0 - abs(position -  1.0))
       + gm2  * max(0.0, 1.0 - abs(position -  2.0))
       + gm3  * max(0.0, 1.0 - abs(position -  3.0))
       + gm4  * max(0.0, 1.0 - abs(position -  4.0))
       + gm5  * max(0.0, 1.0 - abs(position -  5.0))
       + gm6  * max(0.0, 1.0 - abs(position -  6.0))
       + gm7  * max(0.0, 1.0 - abs(position -  7.0))
       + gm8  * max(0.0, 1.0 - abs(position -  8.0))
       + gm9  * max(0.0, 1.0 - abs(position -  9.0))
       + gm10 * max(0.0, 1.0 - abs(position - 10.0))
       + gm11 * max(0.0, 1.0 - abs(position - 11.0))
       + gm12 * max(0.0, 1.0 - abs(position - 12.0))
       + gm13 * max(0.0, 1.0 - abs(position - 13.0))
       + gm14 * max(0.0, 1.0 - abs(position - 14.0))
       + gm15 * max(0.0, 1.0 - abs(position - 15.0))
       + gm16 * max(0.0, 1.0 - abs(position - 16.0));

    // Small signal at the output level. Each capacitance is written as the
    // ddt of a charge, because a coefficient outside ddt that moves with a
    // voltage makes OpenVAF add implicit equations, and the transient stalled.
    level = V(out, vss);
    r1    = level_blend(level, level_low, level_mid, level_high, r1_low,    r1_mid,    r1_high);
    c1    = level_blend(level, level_low, level_mid, level_high, c1_low,    c1_mid,    c1_high);
    cc    = level_blend(level, level_low, level_mid, level_high, cc_low,    cc_mid,    cc_high);
    rz    = level_blend(level, level_low, level_mid, level_high, rz_low,    rz_mid,    rz_high);
    gmout = level_blend(level, level_low, level_mid, level_high, gmout_low, gmout_mid, gmout_high);
    rout  = level_blend(level, level_low, level_mid, level_high, rout_low,  rout_mid,  rout_high);
    delay = level_blend(level, level_low, level_mid, level_high, delay_low, delay_mid, delay_high);

    // smooth power-down, high makes every stage let go
    enable = 1.0 / (1.0 + exp((V(pd, vss) - 0.5 * supply) / pd_width));

    // first stage, limited to the slew current of each direction
    vd = V(in, out);
    if (vd >= 0.0)
        i1 = islew_rise * tanh(gm * vd / islew_rise);
    else
        i1 = islew_fall * tanh(gm * vd / islew_fall);

    // Excess phase of the fold nodes, mirrors and output pair, lumped
    // into one pole on the first-stage current. The lag node carries the
    // current as a voltage across the scale resistance.
    scale = 1e3;
    I(lag, vss) <+ (V(lag, vss) - scale * enable * i1) / scale
                 + ddt(delay / scale * V(lag, vss));
    I(gate, vss) <+ V(lag, vss) / scale;

    // first-stage output and gate clamp
    vg = V(gate, vss);
    I(gate, vss) <+ vg / r1 + ddt(c1 * vg);
    I(gate, vss) <+ gate_clamp * knee * (ln(1.0 + limexp((vg - gate_swing) / knee))
                                       - ln(1.0 + limexp((-vg - gate_swing) / knee)));

    // Miller capacitor with its nulling resistor
    I(gate, comp) <+ V(gate, comp) / rz;
    I(comp, out)  <+ ddt(cc * V(comp, out));

    // output stage, sourcing fades near the top rail and sinking near the bottom
    drive = -gmout * vg;
    room_high = 0.5 * (1.0 + tanh((V(vdd, out) - rail_high) / knee));
    room_low  = 0.5 * (1.0 + tanh((V(out, vss) - rail_low) / knee));
    source_share = 0.5 * (1.0 + tanh(drive / (gmout * knee)));
    ioutput = drive * (source_share * room_high + (1.0 - source_share) * room_low);
    I(vss, out) <+ enable * ioutput;
    I(out, vss) <+ enable * (V(out, vss) - 0.5 * supply) / rout;

    // In the buffer the inverting input sits on the output, so the input
    // pairs' gate capacitance loads it whether or not the stages are enabled.
    // It follows the common mode, which sets the pairs that conduct.
    cin = level_blend(vcm, level_low, level_mid, level_high, cin_low, cin_mid, cin_high);
    I(out, vss) <+ ddt(cin * V(out, vss));
end

endmodule
