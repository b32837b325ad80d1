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
// Loop parameters at three output levels
// ---------------------------------------------------------------------------

parameter real level_low  = 0.2 from [0:inf);
parameter real level_mid  = 0.9 from (level_low:inf);
parameter real level_high = 1.6 from (level_mid:inf);

parameter real c1_low     = 1e-12   from [0:inf);
parameter real c1_mid     = 1e-12   from [0:inf);
parameter real c1_high    = 1e-12   from [0:inf);
parameter real cc_low     = 2.6e-12 from (0:inf);
parameter real cc_mid     = 2.6e-12 from (0:inf);
parameter real cc_high    = 2.6e-12 from (0:inf);
parameter real rz_low     = 2e3     from (0:inf);
parameter real rz_mid     = 2e3     from (0:inf);
parameter real rz_high    = 2e3     from (0:inf);
parameter real delay_low  = 0.5e-9  from [0:inf);
parameter real delay_mid  = 0.5e-9  from [0:inf);
parameter real delay_high = 0.5e-9  from [0:inf);
parameter real cin_low    = 1e-12   from [0:inf);
parameter real cin_mid    = 1e-12   from [0:inf);
parameter real cin_high   = 1e-12   from [0:inf);

// ---------------------------------------------------------------------------
// Output stage and first-stage resistance at eleven output levels
// ---------------------------------------------------------------------------

parameter real grid0  = 0.15  from [0:inf);
parameter real grid1  = 0.2   from (grid0:inf);
parameter real grid2  = 0.375 from (grid1:inf);
parameter real grid3  = 0.55  from (grid2:inf);
parameter real grid4  = 0.725 from (grid3:inf);
parameter real grid5  = 0.9   from (grid4:inf);
parameter real grid6  = 1.075 from (grid5:inf);
parameter real grid7  = 1.25  from (grid6:inf);
parameter real grid8  = 1.425 from (grid7:inf);
parameter real grid9  = 1.6   from (grid8:inf);
parameter real grid10 = 1.65  from (grid9:inf);

parameter real r1_0 = 2e6 from (0:inf), r1_1 = 2e6 from (0:inf), r1_2 = 2e6 from (0:inf),
               r1_3 = 2e6 from (0:inf), r1_4 = 2e6 from (0:inf), r1_5 = 2e6 from (0:inf),
               r1_6 = 2e6 from (0:inf), r1_7 = 2e6 from (0:inf), r1_8 = 2e6 from (0:inf),
               r1_9 = 2e6 from (0:inf), r1_10 = 2e6 from (0:inf);
parameter real gmout_0 = 10e-3 from (0:inf), gmout_1 = 10e-3 from (0:inf), gmout_2 = 10e-3 from (0:inf),
               gmout_3 = 10e-3 from (0:inf), gmout_4 = 10e-3 from (0:inf), gmout_5 = 10e-3 from (0:inf),
               gmout_6 = 10e-3 from (0:inf), gmout_7 = 10e-3 from (0:inf), gmout_8 = 10e-3 from (0:inf),
               gmout_9 = 10e-3 from (0:inf), gmout_10 = 10e-3 from (0:inf);
parameter real rout_0 = 20e3 from (0:inf), rout_1 = 20e3 from (0:inf), rout_2 = 20e3 from (0:inf),
               rout_3 = 20e3 from (0:inf), rout_4 = 20e3 from (0:inf), rout_5 = 20e3 from (0:inf),
               rout_6 = 20e3 from (0:inf), rout_7 = 20e3 from (0:inf), rout_8 = 20e3 from (0:inf),
               rout_9 = 20e3 from (0:inf), rout_10 = 20e3 from (0:inf);

// Gate level that holds the unloaded output at each grid level, the integral
// of -1/(gmout rout) from the mid level. The fit computes it from the same
// gmout and rout.
parameter real gate_0 = 0, gate_1 = 0, gate_2 = 0, gate_3 = 0, gate_4 = 0, gate_5 = 0,
               gate_6 = 0, gate_7 = 0, gate_8 = 0, gate_9 = 0, gate_10 = 0;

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

// Integral from 0 V to position of level_blend, the charge of a capacitance
// that follows the blend
analog function real level_charge;
    input position, low, mid, high, first, second, third;
    real position, low, mid, high, first, second, third, t, at_mid, at_high;
    begin
        at_mid  = first * mid + 0.5 * (second - first) * (mid - low);
        at_high = at_mid + second * (high - mid) + 0.5 * (third - second) * (high - mid);
        if (position <= low)
            level_charge = first * position;
        else if (position <= mid) begin
            t = (position - low) / (mid - low);
            level_charge = first * position
                         + (second - first) * (mid - low) * (t * t * t - 0.5 * t * t * t * t);
        end else if (position <= high) begin
            t = (position - mid) / (high - mid);
            level_charge = at_mid + second * (position - mid)
                         + (third - second) * (high - mid) * (t * t * t - 0.5 * t * t * t * t);
        end else
            level_charge = at_high + third * (position - high);
    end
endfunction

// Value at knot k of an eleven-knot list
analog function real pick;
    input k, v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10;
    integer k;
    real v0, v1, v2, v3, v4, v5, v6, v7, v8, v9, v10;
    begin
        case (k)
            0: pick = v0;
            1: pick = v1;
            2: pick = v2;
            3: pick = v3;
            4: pick = v4;
            5: pick = v5;
            6: pick = v6;
            7: pick = v7;
            8: pick = v8;
            9: pick = v9;
            default: pick = v10;
        endcase
    end
endfunction

// Cubic Hermite on one segment of width h, t from 0 to 1
analog function real hermite;
    input t, h, a, b, slope_a, slope_b;
    real t, h, a, b, slope_a, slope_b;
    begin
        hermite = (2.0 * t * t * t - 3.0 * t * t + 1.0) * a
                + (t * t * t - 2.0 * t * t + t) * h * slope_a
                + (-2.0 * t * t * t + 3.0 * t * t) * b
                + (t * t * t - t * t) * h * slope_b;
    end
endfunction

real supply, vcm, position, gm, vd, i1, drive, enable;
real room_high, room_low, source_share, ioutput, vg, scale;
real level, r1, c1, rz, gmout, delay;
real x, t, h, x_a, x_b, x_before, x_after, gate_level;
real value_a, value_b, slope_a, slope_b;
integer k;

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
    c1    = level_blend(level, level_low, level_mid, level_high, c1_low,    c1_mid,    c1_high);
    rz    = level_blend(level, level_low, level_mid, level_high, rz_low,    rz_mid,    rz_high);
    delay = level_blend(level, level_low, level_mid, level_high, delay_low, delay_mid, delay_high);

    // Grid segment and position. Beyond the end levels r1 and gmout hold
    // their end values and the gate level goes on along its end slope.
    x = min(max(level, grid0), grid10);
    k = (x >= grid1) + (x >= grid2) + (x >= grid3) + (x >= grid4) + (x >= grid5)
      + (x >= grid6) + (x >= grid7) + (x >= grid8) + (x >= grid9);
    x_a = pick(k,     grid0, grid1, grid2, grid3, grid4, grid5, grid6, grid7, grid8, grid9, grid10);
    x_b = pick(k + 1, grid0, grid1, grid2, grid3, grid4, grid5, grid6, grid7, grid8, grid9, grid10);
    x_before = pick(max(k - 1, 0), grid0, grid1, grid2, grid3, grid4, grid5, grid6, grid7, grid8, grid9, grid10);
    x_after  = pick(min(k + 2, 10), grid0, grid1, grid2, grid3, grid4, grid5, grid6, grid7, grid8, grid9, grid10);
    h = x_b - x_a;
    t = (x - x_a) / h;

    // r1 and gmout, slopes from the neighbouring knots (Catmull-Rom)
    value_a = pick(k, r1_0, r1_1, r1_2, r1_3, r1_4, r1_5, r1_6, r1_7, r1_8, r1_9, r1_10);
    value_b = pick(k + 1, r1_0, r1_1, r1_2, r1_3, r1_4, r1_5, r1_6, r1_7, r1_8, r1_9, r1_10);
    slope_a = (value_b - pick(max(k - 1, 0), r1_0, r1_1, r1_2, r1_3, r1_4, r1_5, r1_6, r1_7, r1_8, r1_9, r1_10))
            / (x_b - x_before);
    slope_b = (pick(min(k + 2, 10), r1_0, r1_1, r1_2, r1_3, r1_4, r1_5, r1_6, r1_7, r1_8, r1_9, r1_10) - value_a)
            / (x_after - x_a);
    r1 = hermite(t, h, value_a, value_b, slope_a, slope_b);

    value_a = pick(k, gmout_0, gmout_1, gmout_2, gmout_3, gmout_4, gmout_5, gmout_6, gmout_7, gmout_8, gmout_9, gmout_10);
    value_b = pick(k + 1, gmout_0, gmout_1, gmout_2, gmout_3, gmout_4, gmout_5, gmout_6, gmout_7, gmout_8, gmout_9, gmout_10);
    slope_a = (value_b - pick(max(k - 1, 0), gmout_0, gmout_1, gmout_2, gmout_3, gmout_4, gmout_5, gmout_6, gmout_7, gmout_8, gmout_9, gmout_10))
            / (x_b - x_before);
    slope_b = (pick(min(k + 2, 10), gmout_0, gmout_1, gmout_2, gmout_3, gmout_4, gmout_5, gmout_6, gmout_7, gmout_8, gmout_9, gmout_10) - value_a)
            / (x_after - x_a);
    gmout = hermite(t, h, value_a, value_b, slope_a, slope_b);

    // Gate level of the unloaded output. Its slope at each knot is
    // -1/(gmout rout), so the output resistance at a grid level is exactly
    // the fitted one.
    value_a = pick(k, gate_0, gate_1, gate_2, gate_3, gate_4, gate_5, gate_6, gate_7, gate_8, gate_9, gate_10);
    value_b = pick(k + 1, gate_0, gate_1, gate_2, gate_3, gate_4, gate_5, gate_6, gate_7, gate_8, gate_9, gate_10);
    slope_a = -1.0 / (pick(k, gmout_0, gmout_1, gmout_2, gmout_3, gmout_4, gmout_5, gmout_6, gmout_7, gmout_8, gmout_9, gmout_10)
                    * pick(k, rout_0, rout_1, rout_2, rout_3, rout_4, rout_5, rout_6, rout_7, rout_8, rout_9, rout_10));
    slope_b = -1.0 / (pick(k + 1, gmout_0, gmout_1, gmout_2, gmout_3, gmout_4, gmout_5, gmout_6, gmout_7, gmout_8, gmout_9, gmout_10)
                    * pick(k + 1, rout_0, rout_1, rout_2, rout_3, rout_4, rout_5, rout_6, rout_7, rout_8, rout_9, rout_10));
    gate_level = hermite(t, h, value_a, value_b, slope_a, slope_b);
    if (level < grid0)
        gate_level = gate_level + slope_a * (level - grid0);
    if (level > grid10)
        gate_level = gate_level + slope_b * (level - grid10);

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

    // Miller capacitor with its nulling resistor, as the charge of the
    // blended capacitance for the same reason as the input capacitance below
    I(gate, comp) <+ V(gate, comp) / rz;
    I(comp, out)  <+ ddt(-level_charge(V(out, comp), level_low, level_mid, level_high,
                                        cc_low, cc_mid, cc_high));

    // output stage, sourcing fades near the top rail and sinking near the bottom
    drive = -gmout * (vg - gate_level);
    room_high = 0.5 * (1.0 + tanh((V(vdd, out) - rail_high) / knee));
    room_low  = 0.5 * (1.0 + tanh((V(out, vss) - rail_low) / knee));
    source_share = 0.5 * (1.0 + tanh(drive / (gmout * knee)));
    ioutput = drive * (source_share * room_high + (1.0 - source_share) * room_low);
    I(vss, out) <+ enable * ioutput;

    // In the buffer the inverting input sits on the output, so the input
    // pairs' gate capacitance loads it whether or not the stages are enabled.
    // It is written as the charge of the blended capacitance at the output
    // level, because a blended value times the voltage would add a spurious
    // term of the blend's slope times the level.
    I(out, vss) <+ ddt(level_charge(V(out, vss), level_low, level_mid, level_high,
                                    cin_low, cin_mid, cin_high));
end

endmodule
