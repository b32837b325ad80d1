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
// Slew currents, first stage, compensation and output stage
// ---------------------------------------------------------------------------

parameter real islew_rise = 120e-6  from (0:inf);
parameter real islew_fall = 120e-6  from (0:inf);
parameter real r1         = 2e6     from (0:inf);
parameter real c1         = 1e-12   from [0:inf);
parameter real cc         = 2.6e-12 from (0:inf);
parameter real rz         = 2e3     from (0:inf);
parameter real gmout      = 10e-3   from (0:inf);
parameter real rout       = 20e3    from (0:inf);
parameter real delay      = 0.5e-9  from [0:inf);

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

real supply, vcm, position, gm, vd, i1, drive, enable;
real room_high, room_low, source_share, ioutput, vg, scale;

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
                 + delay / scale * ddt(V(lag, vss));
    I(gate, vss) <+ V(lag, vss) / scale;

    // first-stage output and gate clamp
    vg = V(gate, vss);
    I(gate, vss) <+ vg / r1 + c1 * ddt(vg);
    I(gate, vss) <+ gate_clamp * knee * (ln(1.0 + limexp((vg - gate_swing) / knee))
                                       - ln(1.0 + limexp((-vg - gate_swing) / knee)));

    // Miller capacitor with its nulling resistor
    I(gate, comp) <+ V(gate, comp) / rz;
    I(comp, out)  <+ cc * ddt(V(comp, out));

    // output stage, sourcing fades near the top rail and sinking near the bottom
    drive = -gmout * vg;
    room_high = 0.5 * (1.0 + tanh((V(vdd, out) - rail_high) / knee));
    room_low  = 0.5 * (1.0 + tanh((V(out, vss) - rail_low) / knee));
    source_share = 0.5 * (1.0 + tanh(drive / (gmout * knee)));
    ioutput = drive * (source_share * room_high + (1.0 - source_share) * room_low);
    I(vss, out) <+ enable * ioutput;
    I(out, vss) <+ enable * (V(out, vss) - 0.5 * supply) / rout;
end

endmodule
