// Oscillator and dividers, fitted

`include "constants.vams"
`include "disciplines.vams"

module fujclk_osc(vtune, band0, band1, band2, band3, tail0, tail1, tail2, div_rst, pd,
                  fb, cclk, amp_ok, amp_high, vdd, vss);
    inout vtune, band0, band1, band2, band3, tail0, tail1, tail2, div_rst, pd;
    inout fb, cclk, amp_ok, amp_high, vdd, vss;
    electrical vtune, band0, band1, band2, band3, tail0, tail1, tail2, div_rst, pd;
    electrical fb, cclk, amp_ok, amp_high, vdd, vss;
    electrical x, y, mask, amp;

    // band law: 1/f^2 in 1/GHz^2, quadratic in the band code, at vcentre and code tail_ref
    parameter real inv0 = 0.04;
    parameter real inv1 = 0.001;
    parameter real inv2 = 0.0;
    // tuning law at the lock band, scaled with f^3 to the other bands
    parameter real flock = 5.0e9;
    parameter real vcentre = 0.85;
    parameter real kvco = 275e6;
    parameter real kcurve = 0.0;
    // relative pull of the tail code on the frequency
    parameter real tail_ref = 4.0;
    parameter real tail_slope = 0.0;
    parameter real tail_curve = 0.0;
    // swing per side against the tail code at bands 0 and 15
    parameter real low1 = 0.0, low2 = 0.0, low3 = 0.0, low4 = 0.0, low5 = 0.0, low6 = 0.0, low7 = 0.0;
    parameter real high1 = 0.0, high2 = 0.0, high3 = 0.0, high4 = 0.0, high5 = 0.0, high6 = 0.0, high7 = 0.0;
    parameter real ok_v = 0.15;
    parameter real high_v = 0.45;
    parameter real run_v = 0.05;
    parameter real amp_tau = 2e-9;
    // dividers: first fb and cclk rises after div_rst falls, fb edge, levels held in reset and for how long
    parameter real latency = 7.0e-9;
    parameter real cclk_latency = 7.0e-9;
    parameter real fb_edge = 100e-12;
    parameter real fb_rest = 1.0;
    parameter real fb_rest_time = 1.6e-9;
    parameter real cclk_rest = 0.0;
    parameter real cclk_rest_time = 1.6e-9;

    real rail, half, b, t, f0, ratio, f, w, r2, rst, off, run, swing, sb, sc;
    real angle, period, s2, c1, width, fb_level, cclk_level, held, fb_held, cclk_held, lead;
    real norm, cos2, sin2, cos4, sin4;

    analog function real level;
        input v, mid;
        real v, mid;
        level = 0.5 * (1 + tanh((v - mid) / 0.02));
    endfunction

    analog function real sharp;
        input v, mid;
        real v, mid;
        sharp = 0.5 * (1 + tanh((v - mid) / 0.002));
    endfunction

    analog function real hat;
        input code, k;
        real code, k;
        hat = max(0.0, 1 - abs(code - k));
    endfunction

    analog begin
        rail = V(vdd, vss);
        half = 0.5 * rail;

        // read the codes
        b = level(V(band0, vss), half) + 2 * level(V(band1, vss), half)
            + 4 * level(V(band2, vss), half) + 8 * level(V(band3, vss), half);
        t = level(V(tail0, vss), half) + 2 * level(V(tail1, vss), half) + 4 * level(V(tail2, vss), half);
        off = level(V(pd, vss), half);
        rst = level(V(div_rst, vss), half);

        // frequency from band, tail code and vtune
        f0 = 1e9 / sqrt(inv0 + inv1 * b + inv2 * b * b);
        ratio = f0 / flock;
        held = min(max(V(vtune, vss), 0.2), 1.6) - vcentre;
        f = (f0 + ratio * ratio * ratio * (kvco * held + kcurve * held * held))
            * (1 + tail_slope * (t - tail_ref) + tail_curve * (t - tail_ref) * (t - tail_ref));

        // swing from tail code and band
        sb = low1 * hat(t, 1) + low2 * hat(t, 2) + low3 * hat(t, 3) + low4 * hat(t, 4)
             + low5 * hat(t, 5) + low6 * hat(t, 6) + low7 * hat(t, 7);
        sc = high1 * hat(t, 1) + high2 * hat(t, 2) + high3 * hat(t, 3) + high4 * hat(t, 4)
             + high5 * hat(t, 5) + high6 * hat(t, 6) + high7 * hat(t, 7);
        swing = (1 - off) * (sb + (sc - sb) * b / 15);
        I(amp) <+ ddt(1e-12 * V(amp));
        I(amp) <+ -1e-12 * (swing - V(amp)) / amp_tau;
        run = level(V(amp), run_v);

        // phase state at f/256 on the unit circle
        // Trapezoidal steps slow a turning state by (w h)^2 / 12, so the state turns at a quarter of
        // cclk's rate and fb and cclk are taken from multiples of its angle. With 200 ps steps the
        // error stays near 5e-5, which would otherwise shift the phase across a reference loss.
        w = `M_TWO_PI * f / 256 * run;
        r2 = V(x) * V(x) + V(y) * V(y);
        period = 32 / flock;
        angle = -`M_PI * latency / period / 4;
        I(x) <+ ddt(1e-12 * V(x));
        // The last term lifts the state off the origin, where a start from zero would leave it.
        I(x) <+ -1e-12 * ((1 - rst) * (-w * V(y) + 3e8 * (1 - r2) * V(x)) + rst * 2e10 * (cos(angle) - V(x))
                          + 1e9 * exp(-100 * r2));
        I(y) <+ ddt(1e-12 * V(y));
        I(y) <+ -1e-12 * ((1 - rst) * (w * V(x) + 3e8 * (1 - r2) * V(y)) + rst * 2e10 * (sin(angle) - V(y)));

        // hold the reset levels for a while after release
        I(mask) <+ ddt(1e-12 * V(mask));
        I(mask) <+ -1e-12 * (rst * 2e10 * (1 - V(mask)) - (1 - rst) * V(mask) / fb_rest_time);
        fb_held = sharp(V(mask), exp(-1.0));
        cclk_held = sharp(V(mask), exp(-cclk_rest_time / fb_rest_time));

        // fb at eight times the state angle, cclk at four times
        norm = max(r2, 0.01);
        cos2 = (V(x) * V(x) - V(y) * V(y)) / norm;
        sin2 = 2 * V(x) * V(y) / norm;
        cos4 = cos2 * cos2 - sin2 * sin2;
        sin4 = 2 * sin2 * cos2;
        s2 = 2 * sin4 * cos4;
        width = fb_edge * `M_TWO_PI * flock / 32 / 2.197;
        fb_level = 0.5 * (1 + tanh(s2 / width));
        lead = `M_PI * (cclk_latency - latency) / period;
        c1 = sin4 * cos(lead) - cos4 * sin(lead);
        cclk_level = 0.5 * (1 + tanh(c1 / width));
        V(fb, vss) <+ rail * (fb_held * fb_rest + (1 - fb_held) * fb_level);
        V(cclk, vss) <+ rail * (cclk_held * cclk_rest + (1 - cclk_held) * cclk_level);

        // amplitude flags
        V(amp_ok, vss) <+ rail * level(V(amp), ok_v);
        V(amp_high, vss) <+ rail * level(V(amp), high_v);
    end
endmodule
