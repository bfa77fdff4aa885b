// nailbias-lna behavioural model: small-signal stages with memoryless compression

`include "disciplines.vams"
`include "constants.vams"

module lna_model(rfin, rfout, mode, vss);
    inout rfin, rfout, mode, vss;
    electrical rfin, rfout, mode, vss;
    electrical s1, g1, w1, dm1, d1, vd1, lga;
    electrical g2, x2, vc2, w2, dm2, d2, vd2, lba;
    electrical g3, x3, vc3, w3, dm3, d3, vd3, dsh;
    branch (s1, vss) ind_s;
    branch (d1, vd1) ind_1;
    branch (lga, g2) ind_g;
    branch (d2, vd2) ind_2;
    branch (lba, g3) ind_b;
    branch (d3, vd3) ind_3;

    // mode pin
    parameter real vmode = 0.5;

    // lumped inductors, series loss for a fixed Q at fq
    parameter real ls = 34.5e-9;
    parameter real l1 = 40e-9;
    parameter real lg = 16.5e-9;
    parameter real l2 = 13e-9;
    parameter real lb = 17.5e-9;
    parameter real l3 = 4.9e-9;
    parameter real q = 10;
    parameter real fq = 1.6e9;

    // passives of the core
    parameter real cin = 12e-12;
    parameter real cb1 = 4e-12;
    parameter real rb1 = 10e3;
    parameter real cw1 = 2e-12;
    parameter real rw1 = 2e3;
    parameter real r1 = 40;
    parameter real cp1 = 0.16e-12;
    parameter real c1 = 1.6e-12;
    parameter real rb2 = 20e3;
    parameter real rc2 = 10e3;
    parameter real cc2 = 2e-12;
    parameter real rw2 = 2e3;
    parameter real cw2 = 2e-12;
    parameter real r2 = 285;
    parameter real rq2 = 280;
    parameter real cp2 = 0.4e-12;
    parameter real c2 = 2.1e-12;
    parameter real rb3 = 600;
    parameter real rc3 = 10e3;
    parameter real cc3 = 2e-12;
    parameter real rw3 = 2e3;
    parameter real cw3 = 2e-12;
    parameter real r3 = 30;
    parameter real cout = 12e-12;
    parameter real rsh = 60;
    parameter real csh = 1e-12;
    parameter real rf1 = 30;
    parameter real cf1 = 3e-12;
    parameter real rf2 = 30;
    parameter real cf2 = 11e-12;
    parameter real rf3 = 260;
    parameter real cf3 = 10.5e-12;

    // high-gain output switch at rfout: conductance, capacitance and noise conductance
    parameter real gsw_h = 0.0375, gsw_l = 12e-6;
    parameter real csw_h = 73e-15, csw_l = 49e-15;
    parameter real gnsw_h = 0.0324, gnsw_l = 12e-6;

    // wiring to ground on each node
    parameter real cw_rfin = 0;
    parameter real cw_s1 = 0;
    parameter real cw_dm1 = 0;
    parameter real cw_d1 = 0;
    parameter real cw_lga = 0;
    parameter real cw_g2 = 0;
    parameter real cw_x2 = 0;
    parameter real cw_dm2 = 0;
    parameter real cw_d2 = 0;
    parameter real cw_lba = 0;
    parameter real cw_g3 = 0;
    parameter real cw_x3 = 0;
    parameter real cw_dm3 = 0;
    parameter real cw_d3 = 0;
    parameter real cw_rfout = 0;

    // extracted couplings across the RF devices
    parameter real cds1 = 0;
    parameter real cdsc2 = 0;
    parameter real cdsc3 = 0;

    // stage 1, common gate: high gain (_h) and low power (_l)
    parameter real gm1_h = 0.04, gm1_l = 0.036;
    parameter real gmb1_h = 0.008, gmb1_l = 0.007;
    parameter real gds1_h = 0.002, gds1_l = 0.002;
    parameter real cgs1_h = 2e-13, cgs1_l = 2e-13;
    parameter real cgd1_h = 6e-14, cgd1_l = 6e-14;
    parameter real cgb1_h = 0, cgb1_l = 0;
    parameter real csb1_h = 1e-13, csb1_l = 1e-13;
    parameter real cdb1_h = 1e-13, cdb1_l = 1e-13;
    parameter real gamma1_h = 1, gamma1_l = 1;
    parameter real vop1_h = 0.5, vop1_l = 0.5;
    parameter real vt1_h = 0.4, vt1_l = 0.4;
    parameter real nvt1_h = 0.05, nvt1_l = 0.05;
    parameter real theta1_h = 0.1, theta1_l = 0.1;
    parameter real iop1_h = 2e-3, iop1_l = 1e-3;
    parameter real vdsop1_h = 0.6, vdsop1_l = 0.6;
    parameter real vknee1_h = 0.1, vknee1_l = 0.1;
    parameter real wknee1_h = 0.05, wknee1_l = 0.05;

    // M1's replica, its source on s1 and its drain and gate held by the bias line
    parameter real gmr1_h = 2e-3, gmr1_l = 1.8e-3;
    parameter real gsr1_h = 2.5e-3, gsr1_l = 2.2e-3;
    parameter real cr1_h = 20e-15, cr1_l = 20e-15;
    parameter real gammar1_h = 1, gammar1_l = 1;

    // stage 2, common source under a cascode
    parameter real gm2_h = 0.03, gm2_l = 0.015;
    parameter real gmb2_h = 0.006, gmb2_l = 0.003;
    parameter real gds2_h = 0.001, gds2_l = 0.0005;
    parameter real cgs2_h = 2e-13, cgs2_l = 2e-13;
    parameter real cgd2_h = 5e-14, cgd2_l = 5e-14;
    parameter real cgb2_h = 0, cgb2_l = 0;
    parameter real cdb2_h = 1e-13, cdb2_l = 1e-13;
    parameter real csb2_h = 1e-13, csb2_l = 1e-13;
    parameter real gmc2_h = 0.04, gmc2_l = 0.02;
    parameter real gmbc2_h = 0.008, gmbc2_l = 0.004;
    parameter real gdsc2_h = 0.001, gdsc2_l = 0.0005;
    parameter real cgsc2_h = 2e-13, cgsc2_l = 2e-13;
    parameter real cgdc2_h = 5e-14, cgdc2_l = 5e-14;
    parameter real cgbc2_h = 0, cgbc2_l = 0;
    parameter real cdbc2_h = 1e-13, cdbc2_l = 1e-13;
    parameter real csbc2_h = 1e-13, csbc2_l = 1e-13;
    parameter real gamma2_h = 1, gamma2_l = 1;
    parameter real vop2_h = 0.5, vop2_l = 0.5;
    parameter real vt2_h = 0.4, vt2_l = 0.4;
    parameter real nvt2_h = 0.05, nvt2_l = 0.05;
    parameter real theta2_h = 0.1, theta2_l = 0.1;
    parameter real iop2_h = 2e-3, iop2_l = 1e-3;
    parameter real vdsop2_h = 0.6, vdsop2_l = 0.6;
    parameter real vknee2_h = 0.1, vknee2_l = 0.1;
    parameter real wknee2_h = 0.05, wknee2_l = 0.05;

    // stage 3, common source under a cascode
    parameter real gm3_h = 0.05, gm3_l = 0.025;
    parameter real gmb3_h = 0.01, gmb3_l = 0.005;
    parameter real gds3_h = 0.001, gds3_l = 0.0005;
    parameter real cgs3_h = 2e-13, cgs3_l = 2e-13;
    parameter real cgd3_h = 5e-14, cgd3_l = 5e-14;
    parameter real cgb3_h = 0, cgb3_l = 0;
    parameter real cdb3_h = 1e-13, cdb3_l = 1e-13;
    parameter real csb3_h = 1e-13, csb3_l = 1e-13;
    parameter real gmc3_h = 0.06, gmc3_l = 0.03;
    parameter real gmbc3_h = 0.012, gmbc3_l = 0.006;
    parameter real gdsc3_h = 0.001, gdsc3_l = 0.0005;
    parameter real cgsc3_h = 2e-13, cgsc3_l = 2e-13;
    parameter real cgdc3_h = 5e-14, cgdc3_l = 5e-14;
    parameter real cgbc3_h = 0, cgbc3_l = 0;
    parameter real cdbc3_h = 1e-13, cdbc3_l = 1e-13;
    parameter real csbc3_h = 1e-13, csbc3_l = 1e-13;
    parameter real gamma3_h = 1, gamma3_l = 1;
    parameter real vop3_h = 0.5, vop3_l = 0.5;
    parameter real vt3_h = 0.4, vt3_l = 0.4;
    parameter real nvt3_h = 0.05, nvt3_l = 0.05;
    parameter real theta3_h = 0.1, theta3_l = 0.1;
    parameter real iop3_h = 2e-3, iop3_l = 1e-3;
    parameter real vdsop3_h = 0.6, vdsop3_l = 0.6;
    parameter real vknee3_h = 0.1, vknee3_l = 0.1;
    parameter real wknee3_h = 0.05, wknee3_l = 0.05;

    // Normalised drain current against gate voltage, fitted to each stage's DC transfer: an EKV-like
    // interpolation from weak to strong inversion with a mobility-degradation term.
    analog function real transfer;
        input v, vt, nvt, theta;
        real v, vt, nvt, theta, x, soft;
        begin
            x = (v - vt) / nvt;
            if (x > 40)
                soft = x;
            else
                soft = ln(1 + exp(x));
            transfer = soft * soft / (1 + theta * soft);
        end
    endfunction

    // Gate swing to drain current: the slope at the bias point is exactly one, so the stage's gm
    // sets the small-signal gain and the fitted shape only adds compression.
    analog function real swing;
        input v, vop, vt, nvt, theta;
        real v, vop, vt, nvt, theta, slope;
        begin
            slope = (transfer(vop + 1e-4, vt, nvt, theta) - transfer(vop - 1e-4, vt, nvt, theta)) / 2e-4;
            swing = (transfer(vop + v, vt, nvt, theta) - transfer(vop, vt, nvt, theta)) / slope;
        end
    endfunction

    // Knee of the output characteristic, fitted to each stage's drain sweep
    analog function real knee;
        input v, v0, width;
        real v, v0, width, x, soft;
        begin
            x = (v - v0) / width;
            if (x > 40)
                soft = x;
            else
                soft = ln(1 + exp(x));
            knee = tanh(soft);
        end
    endfunction

    // Stage current about its bias: the gate swing through the fitted transfer, the drain swing
    // through the knee, so that both cut-off and the drain's headroom compress the stage.
    analog function real stage;
        input vin, vout, gm, vop, vt, nvt, theta, iop, vdsop, v0, width;
        real vin, vout, gm, vop, vt, nvt, theta, iop, vdsop, v0, width;
        stage = (iop + gm * swing(vin, vop, vt, nvt, theta)) * knee(vdsop + vout, v0, width)
                / knee(vdsop, v0, width) - iop;
    endfunction

    analog function real mix;
        input high, low, h;
        real high, low, h;
        mix = low + h * (high - low);
    endfunction

    real h, fourkt, r_ls, r_l1, r_lg, r_l2, r_lb, r_l3;
    real gm1, gmb1, gds1, gamma1;
    real gm2, gmb2, gds2, gmc2, gmbc2, gdsc2, gamma2;
    real gm3, gmb3, gds3, gmc3, gmbc3, gdsc3, gamma3;
    real i1, i2, i3;

    analog begin
        fourkt = 4 * `P_K * $temperature;
        r_ls = `M_TWO_PI * fq * ls / q;
        r_l1 = `M_TWO_PI * fq * l1 / q;
        r_lg = `M_TWO_PI * fq * lg / q;
        r_l2 = `M_TWO_PI * fq * l2 / q;
        r_lb = `M_TWO_PI * fq * lb / q;
        r_l3 = `M_TWO_PI * fq * l3 / q;

        // mode select, smooth so that the solver never sees a step
        h = 0.5 * (1 + tanh((V(mode, vss) - vmode) / 0.02));

        gm1 = mix(gm1_h, gm1_l, h);
        gmb1 = mix(gmb1_h, gmb1_l, h);
        gds1 = mix(gds1_h, gds1_l, h);
        gamma1 = mix(gamma1_h, gamma1_l, h);
        gm2 = mix(gm2_h, gm2_l, h);
        gmb2 = mix(gmb2_h, gmb2_l, h);
        gds2 = mix(gds2_h, gds2_l, h);
        gmc2 = mix(gmc2_h, gmc2_l, h);
        gmbc2 = mix(gmbc2_h, gmbc2_l, h);
        gdsc2 = mix(gdsc2_h, gdsc2_l, h);
        gamma2 = mix(gamma2_h, gamma2_l, h);
        gm3 = mix(gm3_h, gm3_l, h);
        gmb3 = mix(gmb3_h, gmb3_l, h);
        gds3 = mix(gds3_h, gds3_l, h);
        gmc3 = mix(gmc3_h, gmc3_l, h);
        gmbc3 = mix(gmbc3_h, gmbc3_l, h);
        gdsc3 = mix(gdsc3_h, gdsc3_l, h);
        gamma3 = mix(gamma3_h, gamma3_l, h);

        // input: dc block and source inductor
        I(rfin, s1) <+ cin * ddt(V(rfin, s1));
        V(ind_s) <+ ls * ddt(I(ind_s)) + r_ls * I(ind_s);
        V(ind_s) <+ white_noise(fourkt * r_ls, "ls");

        // stage 1: M1 with its gate bypass and p-well feed
        i1 = h * stage(V(g1, s1), V(dm1, s1), gm1_h, vop1_h, vt1_h, nvt1_h, theta1_h, iop1_h,
                       vdsop1_h, vknee1_h, wknee1_h)
             + (1 - h) * stage(V(g1, s1), V(dm1, s1), gm1_l, vop1_l, vt1_l, nvt1_l, theta1_l,
                               iop1_l, vdsop1_l, vknee1_l, wknee1_l);
        I(dm1, s1) <+ i1 + gmb1 * V(w1, s1) + gds1 * V(dm1, s1);
        I(dm1, s1) <+ white_noise(fourkt * gamma1 * gm1, "m1");
        I(g1, s1) <+ mix(cgs1_h, cgs1_l, h) * ddt(V(g1, s1));
        I(g1, dm1) <+ mix(cgd1_h, cgd1_l, h) * ddt(V(g1, dm1));
        I(g1, w1) <+ mix(cgb1_h, cgb1_l, h) * ddt(V(g1, w1));
        I(s1, w1) <+ mix(csb1_h, csb1_l, h) * ddt(V(s1, w1));
        I(dm1, w1) <+ mix(cdb1_h, cdb1_l, h) * ddt(V(dm1, w1));
        I(dm1, s1) <+ cds1 * ddt(V(dm1, s1));
        I(g1, vss) <+ V(g1, vss) / rb1 + cb1 * ddt(V(g1, vss));
        I(g1, vss) <+ white_noise(fourkt / rb1, "rb1");
        I(w1, vss) <+ V(w1, vss) / rw1 + cw1 * ddt(V(w1, vss));
        I(w1, vss) <+ white_noise(fourkt / rw1, "rw1");
        I(s1, vss) <+ mix(gsr1_h, gsr1_l, h) * V(s1, vss) + mix(cr1_h, cr1_l, h) * ddt(V(s1, vss));
        I(s1, vss) <+ white_noise(fourkt * mix(gammar1_h, gammar1_l, h) * mix(gmr1_h, gmr1_l, h), "mr1");

        // stage 1 load: R1 into L1 on a filtered supply
        I(dm1, d1) <+ V(dm1, d1) / r1;
        I(dm1, d1) <+ white_noise(fourkt / r1, "r1");
        I(dm1, vss) <+ cp1 * ddt(V(dm1, vss));
        V(ind_1) <+ l1 * ddt(I(ind_1)) + r_l1 * I(ind_1);
        V(ind_1) <+ white_noise(fourkt * r_l1, "l1");
        I(vd1, vss) <+ V(vd1, vss) / rf1 + cf1 * ddt(V(vd1, vss));
        I(vd1, vss) <+ white_noise(fourkt / rf1, "rf1");

        // interstage 1: C1 and Lg into M2's gate
        I(dm1, lga) <+ c1 * ddt(V(dm1, lga));
        V(ind_g) <+ lg * ddt(I(ind_g)) + r_lg * I(ind_g);
        V(ind_g) <+ white_noise(fourkt * r_lg, "lg");
        I(g2, vss) <+ V(g2, vss) / rb2;
        I(g2, vss) <+ white_noise(fourkt / rb2, "rb2");

        // stage 2: M2 and its cascode, with the cascode's gate feed and the p-well feed
        i2 = h * stage(V(g2, vss), V(dm2, vss), gm2_h, vop2_h, vt2_h, nvt2_h, theta2_h,
                       iop2_h, vdsop2_h, vknee2_h, wknee2_h)
             + (1 - h) * stage(V(g2, vss), V(dm2, vss), gm2_l, vop2_l, vt2_l, nvt2_l,
                               theta2_l, iop2_l, vdsop2_l, vknee2_l, wknee2_l);
        I(x2, vss) <+ i2 + gmb2 * V(w2, vss) + gds2 * V(x2, vss);
        I(x2, vss) <+ white_noise(fourkt * gamma2 * gm2, "m2");
        I(dm2, x2) <+ gmc2 * V(vc2, x2) + gmbc2 * V(w2, x2) + gdsc2 * V(dm2, x2);
        I(g2, vss) <+ mix(cgs2_h, cgs2_l, h) * ddt(V(g2, vss));
        I(g2, x2) <+ mix(cgd2_h, cgd2_l, h) * ddt(V(g2, x2));
        I(g2, w2) <+ mix(cgb2_h, cgb2_l, h) * ddt(V(g2, w2));
        I(x2, w2) <+ mix(cdb2_h, cdb2_l, h) * ddt(V(x2, w2));
        I(vss, w2) <+ mix(csb2_h, csb2_l, h) * ddt(V(vss, w2));
        I(vc2, x2) <+ mix(cgsc2_h, cgsc2_l, h) * ddt(V(vc2, x2));
        I(vc2, dm2) <+ mix(cgdc2_h, cgdc2_l, h) * ddt(V(vc2, dm2));
        I(vc2, w2) <+ mix(cgbc2_h, cgbc2_l, h) * ddt(V(vc2, w2));
        I(x2, w2) <+ mix(csbc2_h, csbc2_l, h) * ddt(V(x2, w2));
        I(dm2, w2) <+ mix(cdbc2_h, cdbc2_l, h) * ddt(V(dm2, w2));
        I(dm2, x2) <+ cdsc2 * ddt(V(dm2, x2));
        I(vc2, vss) <+ V(vc2, vss) / rc2 + cc2 * ddt(V(vc2, vss));
        I(vc2, vss) <+ white_noise(fourkt / rc2, "rc2");
        I(w2, vss) <+ V(w2, vss) / rw2 + cw2 * ddt(V(w2, vss));
        I(w2, vss) <+ white_noise(fourkt / rw2, "rw2");

        // stage 2 load: R2 into L2, RQ2 across both
        I(dm2, d2) <+ V(dm2, d2) / r2;
        I(dm2, d2) <+ white_noise(fourkt / r2, "r2");
        I(dm2, vd2) <+ V(dm2, vd2) / rq2;
        I(dm2, vd2) <+ white_noise(fourkt / rq2, "rq2");
        I(dm2, vss) <+ cp2 * ddt(V(dm2, vss));
        V(ind_2) <+ l2 * ddt(I(ind_2)) + r_l2 * I(ind_2);
        V(ind_2) <+ white_noise(fourkt * r_l2, "l2");
        I(vd2, vss) <+ V(vd2, vss) / rf2 + cf2 * ddt(V(vd2, vss));
        I(vd2, vss) <+ white_noise(fourkt / rf2, "rf2");

        // interstage 2: C2 and Lb into M3's gate
        I(dm2, lba) <+ c2 * ddt(V(dm2, lba));
        V(ind_b) <+ lb * ddt(I(ind_b)) + r_lb * I(ind_b);
        V(ind_b) <+ white_noise(fourkt * r_lb, "lb");
        I(g3, vss) <+ V(g3, vss) / rb3;
        I(g3, vss) <+ white_noise(fourkt / rb3, "rb3");

        // stage 3: M3 and its cascode, as stage 2
        i3 = h * stage(V(g3, vss), V(dm3, vss), gm3_h, vop3_h, vt3_h, nvt3_h, theta3_h,
                       iop3_h, vdsop3_h, vknee3_h, wknee3_h)
             + (1 - h) * stage(V(g3, vss), V(dm3, vss), gm3_l, vop3_l, vt3_l, nvt3_l,
                               theta3_l, iop3_l, vdsop3_l, vknee3_l, wknee3_l);
        I(x3, vss) <+ i3 + gmb3 * V(w3, vss) + gds3 * V(x3, vss);
        I(x3, vss) <+ white_noise(fourkt * gamma3 * gm3, "m3");
        I(dm3, x3) <+ gmc3 * V(vc3, x3) + gmbc3 * V(w3, x3) + gdsc3 * V(dm3, x3);
        I(g3, vss) <+ mix(cgs3_h, cgs3_l, h) * ddt(V(g3, vss));
        I(g3, x3) <+ mix(cgd3_h, cgd3_l, h) * ddt(V(g3, x3));
        I(g3, w3) <+ mix(cgb3_h, cgb3_l, h) * ddt(V(g3, w3));
        I(x3, w3) <+ mix(cdb3_h, cdb3_l, h) * ddt(V(x3, w3));
        I(vss, w3) <+ mix(csb3_h, csb3_l, h) * ddt(V(vss, w3));
        I(vc3, x3) <+ mix(cgsc3_h, cgsc3_l, h) * ddt(V(vc3, x3));
        I(vc3, dm3) <+ mix(cgdc3_h, cgdc3_l, h) * ddt(V(vc3, dm3));
        I(vc3, w3) <+ mix(cgbc3_h, cgbc3_l, h) * ddt(V(vc3, w3));
        I(x3, w3) <+ mix(csbc3_h, csbc3_l, h) * ddt(V(x3, w3));
        I(dm3, w3) <+ mix(cdbc3_h, cdbc3_l, h) * ddt(V(dm3, w3));
        I(dm3, x3) <+ cdsc3 * ddt(V(dm3, x3));
        I(vc3, vss) <+ V(vc3, vss) / rc3 + cc3 * ddt(V(vc3, vss));
        I(vc3, vss) <+ white_noise(fourkt / rc3, "rc3");
        I(w3, vss) <+ V(w3, vss) / rw3 + cw3 * ddt(V(w3, vss));
        I(w3, vss) <+ white_noise(fourkt / rw3, "rw3");

        // stage 3 load: R3 into L3, and the output dc block
        I(dm3, d3) <+ V(dm3, d3) / r3;
        I(dm3, d3) <+ white_noise(fourkt / r3, "r3");
        V(ind_3) <+ l3 * ddt(I(ind_3)) + r_l3 * I(ind_3);
        V(ind_3) <+ white_noise(fourkt * r_l3, "l3");
        I(vd3, vss) <+ V(vd3, vss) / rf3 + cf3 * ddt(V(vd3, vss));
        I(vd3, vss) <+ white_noise(fourkt / rf3, "rf3");
        I(dm3, rfout) <+ cout * ddt(V(dm3, rfout));

        // output damper
        I(dm3, dsh) <+ V(dm3, dsh) / rsh;
        I(dm3, dsh) <+ white_noise(fourkt / rsh, "rsh");
        I(dsh, vss) <+ csh * ddt(V(dsh, vss));

        // high-gain output switch
        I(rfout, vss) <+ mix(gsw_h, gsw_l, h) * V(rfout, vss)
                         + mix(csw_h, csw_l, h) * ddt(V(rfout, vss));
        I(rfout, vss) <+ white_noise(fourkt * mix(gnsw_h, gnsw_l, h), "sw");

        // wiring
        I(rfin, vss) <+ cw_rfin * ddt(V(rfin, vss));
        I(s1, vss) <+ cw_s1 * ddt(V(s1, vss));
        I(dm1, vss) <+ cw_dm1 * ddt(V(dm1, vss));
        I(d1, vss) <+ cw_d1 * ddt(V(d1, vss));
        I(lga, vss) <+ cw_lga * ddt(V(lga, vss));
        I(g2, vss) <+ cw_g2 * ddt(V(g2, vss));
        I(x2, vss) <+ cw_x2 * ddt(V(x2, vss));
        I(dm2, vss) <+ cw_dm2 * ddt(V(dm2, vss));
        I(d2, vss) <+ cw_d2 * ddt(V(d2, vss));
        I(lba, vss) <+ cw_lba * ddt(V(lba, vss));
        I(g3, vss) <+ cw_g3 * ddt(V(g3, vss));
        I(x3, vss) <+ cw_x3 * ddt(V(x3, vss));
        I(dm3, vss) <+ cw_dm3 * ddt(V(dm3, vss));
        I(d3, vss) <+ cw_d3 * ddt(V(d3, vss));
        I(rfout, vss) <+ cw_rfout * ddt(V(rfout, vss));
    end
endmodule
