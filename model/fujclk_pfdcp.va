// Detector and pump, fitted

`include "constants.vams"
`include "disciplines.vams"

module fujclk_pfdcp(ref, fb, pfd_rst, hold, preset, arm, late_clr, pd, icp0, icp1, vtune, up, dn, late, vdd, vss);
    inout ref, fb, pfd_rst, hold, preset, arm, late_clr, pd, icp0, icp1, vtune, up, dn, late, vdd, vss;
    electrical ref, fb, pfd_rst, hold, preset, arm, late_clr, pd, icp0, icp1, vtune, up, dn, late, vdd, vss;
    electrical ref_master, ref_slave, fb_master, fb_slave, overlap, up_timer, dn_timer, flag;

    // up and dn currents of the four pump codes at the lock point
    parameter real up0 = 150e-6, up1 = 200e-6, up2 = 250e-6, up3 = 300e-6;
    parameter real dn0 = 150e-6, dn1 = 200e-6, dn2 = 250e-6, dn3 = 300e-6;
    // detector reset delay, fb threshold for the flip-flop's lag on a slow fb edge, pulse timer, preset source
    parameter real reset_delay = 300e-12;
    parameter real fb_threshold = 0.9;
    parameter real late_time = 1.5e-9;
    parameter real preset_v = 0.85;
    parameter real preset_r = 1e3;

    real rail, half, clock_ref, clock_fb, open_ref, open_fb, reset, clear, u, d, code, i_up, i_dn, enable, expired, rate;

    analog function real level;
        input v, mid, width;
        real v, mid, width;
        level = 0.5 * (1 + tanh((v - mid) / width));
    endfunction

    analog begin
        rail = V(vdd, vss);
        half = 0.5 * rail;
        rate = 2e11;

        // flip-flops with D tied high, master-slave, reset dominant
        // Each master closes 0.2 V below its slave's threshold, so the two never conduct
        // together on a slow fb edge.
        clock_ref = level(V(ref, vss), half, 0.02);
        clock_fb = level(V(fb, vss), fb_threshold, 0.02);
        open_ref = 1 - level(V(ref, vss), half - 0.2, 0.02);
        open_fb = 1 - level(V(fb, vss), fb_threshold - 0.2, 0.02);
        reset = level(V(overlap), reset_delay * 1e9, 0.002);
        clear = 1 - (1 - reset) * (1 - level(V(pfd_rst, vss), half, 0.02));
        I(ref_master) <+ ddt(1e-12 * V(ref_master));
        I(ref_master) <+ -1e-12 * rate * ((1 - clear) * open_ref * (1 - V(ref_master)) - clear * V(ref_master));
        I(ref_slave) <+ ddt(1e-12 * V(ref_slave));
        I(ref_slave) <+ -1e-12 * rate * ((1 - clear) * clock_ref * (V(ref_master) - V(ref_slave)) - clear * V(ref_slave));
        I(fb_master) <+ ddt(1e-12 * V(fb_master));
        I(fb_master) <+ -1e-12 * rate * ((1 - clear) * open_fb * (1 - V(fb_master)) - clear * V(fb_master));
        I(fb_slave) <+ ddt(1e-12 * V(fb_slave));
        I(fb_slave) <+ -1e-12 * rate * ((1 - clear) * clock_fb * (V(fb_master) - V(fb_slave)) - clear * V(fb_slave));
        u = level(V(ref_slave), 0.5, 0.05);
        d = level(V(fb_slave), 0.5, 0.05);

        // time the overlap, held until both flip-flops clear, and each pulse, in ns
        I(overlap) <+ ddt(1e-12 * V(overlap));
        I(overlap) <+ -1e-12 * (u * d * 1e9 - (1 - level(V(ref_slave), 0.02, 0.005))
                                * (1 - level(V(fb_slave), 0.02, 0.005)) * rate * V(overlap));
        I(up_timer) <+ ddt(1e-12 * V(up_timer));
        I(up_timer) <+ -1e-12 * (u * 1e9 - (1 - u) * rate * V(up_timer));
        I(dn_timer) <+ ddt(1e-12 * V(dn_timer));
        I(dn_timer) <+ -1e-12 * (d * 1e9 - (1 - d) * rate * V(dn_timer));
        expired = 1 - (1 - level(V(up_timer), late_time * 1e9, 0.002)) * (1 - level(V(dn_timer), late_time * 1e9, 0.002));

        // late flag, set by a long pulse and cleared by late_clr
        // Set wins over clear, as in the transistor pump. With both high the flag would otherwise
        // settle at half the rail, the threshold of the bridge that reads it.
        I(flag) <+ ddt(1e-12 * V(flag));
        I(flag) <+ -1e-12 * rate * (expired * (1 - V(flag))
                                    - (1 - expired) * level(V(late_clr, vss), half, 0.02) * V(flag));
        V(late, vss) <+ rail * level(V(flag), 0.5, 0.05);
        V(up, vss) <+ rail * u;
        V(dn, vss) <+ rail * d;

        // pump current of the code, off on hold, preset, power-down or an armed long pulse
        code = level(V(icp0, vss), half, 0.02) + 2 * level(V(icp1, vss), half, 0.02);
        i_up = up0 * max(0.0, 1 - abs(code)) + up1 * max(0.0, 1 - abs(code - 1))
               + up2 * max(0.0, 1 - abs(code - 2)) + up3 * max(0.0, 1 - abs(code - 3));
        i_dn = dn0 * max(0.0, 1 - abs(code)) + dn1 * max(0.0, 1 - abs(code - 1))
               + dn2 * max(0.0, 1 - abs(code - 2)) + dn3 * max(0.0, 1 - abs(code - 3));
        enable = (1 - level(V(hold, vss), half, 0.02)) * (1 - level(V(preset, vss), half, 0.02))
                 * (1 - level(V(pd, vss), half, 0.02)) * (1 - level(V(arm, vss), half, 0.02) * expired);
        I(vtune, vss) <+ -enable * (i_up * u - i_dn * d);

        // preset divider
        I(vtune, vss) <+ level(V(preset, vss), half, 0.02) * (V(vtune, vss) - preset_v) / preset_r;
    end
endmodule
