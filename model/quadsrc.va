// ============================================================================
// quadsrc.va : behavioural model of the quadrature source's analog part
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module quadsrc_core(vdda, vss, vmid, iref, pd, kick, iout, vout_i, vout_q, amp_ok);
    inout vdda, vss, vmid, iref, pd, kick, iout, vout_i, vout_q, amp_ok;
    electrical vdda, vss, vmid, iref, pd, kick, iout, vout_i, vout_q, amp_ok;

    // oscillator nodes, the quiet reference and its filter, the states of
    // bias and loop, and the DC servo
    electrical z, x, vq, fa, fb, fc, bias, rect, rect2, win, c, ok, kickc;
    electrical srv1, srv2, srv3, srv;
    branch (vq, vss) buffer;

    // ------------------------------------------------------------------------
    // Parameters, typical values from the block benches at tt
    // ------------------------------------------------------------------------
    // passives at z and x, with every stage's loading, C1 and C2 to VSS
    parameter real c1         = 19.44e-12 from (0:inf);   // total at z
    parameter real c2         = 19.63e-12 from (0:inf);   // total at x, less the kick capacitor
    parameter real r          = 73.56e3   from (0:inf);
    parameter real gz         = 86.86e-9  from [0:inf);   // conductance at z to VQ besides C1
    parameter real gx         = 188.1e-9  from [0:inf);   // conductance at x to VQ besides R

    // Stage A: gm at z+ and z- against the A1 tail from the loop, in steps of
    // 0.2 uA from 0 to 1.6 uA, slice A0's share included
    parameter real gma_p0     = 9.733e-6  from [0:inf);
    parameter real gma_p1     = 11.85e-6  from [0:inf);
    parameter real gma_p2     = 13.65e-6  from [0:inf);
    parameter real gma_p3     = 15.27e-6  from [0:inf);
    parameter real gma_p4     = 16.74e-6  from [0:inf);
    parameter real gma_p5     = 18.11e-6  from [0:inf);
    parameter real gma_p6     = 19.38e-6  from [0:inf);
    parameter real gma_p7     = 20.57e-6  from [0:inf);
    parameter real gma_p8     = 21.71e-6  from [0:inf);
    parameter real gma_m0     = 9.661e-6  from [0:inf);
    parameter real gma_m1     = 11.77e-6  from [0:inf);
    parameter real gma_m2     = 13.57e-6  from [0:inf);
    parameter real gma_m3     = 15.17e-6  from [0:inf);
    parameter real gma_m4     = 16.63e-6  from [0:inf);
    parameter real gma_m5     = 17.98e-6  from [0:inf);
    parameter real gma_m6     = 19.23e-6  from [0:inf);
    parameter real gma_m7     = 20.40e-6  from [0:inf);
    parameter real gma_m8     = 21.50e-6  from [0:inf);
    parameter real vla        = 127.1e-3  from (0:inf);   // linear range, i = gm vl tanh(v/vl)

    // stage B at the code being run, stage C and the output mirror
    parameter real gmb        = 10.92e-6  from [0:inf);
    parameter real vlb        = 105.3e-3  from (0:inf);
    parameter real kw         = 1.007     from (0:inf);   // B's current into w over its current into x
    parameter real kout       = 31.41     from [0:inf);   // IOUT over the current into w
    parameter real ksense     = 0.9817    from [0:inf);   // sense leg over the current into w
    parameter real gout       = 2e-9      from [0:inf);   // output conductance at IOUT
    parameter real iout_dc    = 0.0;                      // output DC offset current

    // amplitude loop
    parameter real krect      = 2.053     from (0:inf);   // mean proportional sink over mean |isense|
    parameter real fpole1     = 63.80e3   from (0:inf);   // ripple poles
    parameter real fpole2     = 335.7e3   from (0:inf);
    parameter real kint       = 0.05172   from [0:inf);   // integral path's share of the rectified current
    parameter real kref       = 0.02117   from [0:inf);   // integrator reference per ampere of IREF
    parameter real cint       = 24.21e-12 from (0:inf);
    parameter real kvi        = 3.964e-6  from (0:inf);   // V-to-I, i = kvi (v - vvi)^2
    parameter real vvi        = 0.527;
    parameter real iclamp     = 1.223e-6  from (0:inf);
    parameter real iboost     = 155.0e-9  from [0:inf);   // bias share of the A1 tail
    parameter real kprop      = 1.0       from [0:inf);   // proportional sink per rectified current
    parameter real kpre       = 0.7386    from [0:inf);   // preset V-to-I current per ampere of IREF
    parameter real ksrv       = 22.01e3;                  // DC servo, current into w per sense charge
    parameter real fsrv       = 1.790e6   from (0:inf);   // the servo's pole besides the ripple poles

    // window comparator on the filtered rectified current
    parameter real win_low    = 1.817;
    parameter real win_high   = 2.165;
    parameter real win_hyst   = 0.1152;
    parameter real kwin       = 10.0      from (0:inf);   // window reference over the integrator's
    parameter real fwin       = 10e3      from (0:inf);   // averaging of the window's inputs

    // bias, supply and pins
    parameter real tbias      = 5e-6      from (0:inf);
    parameter real idd        = 56e-6     from [0:inf);
    parameter real riref      = 500e3     from (0:inf);   // IREF input, a diode seen as a resistor
    parameter real rbuf       = 200       from (0:inf);   // buffer output resistance
    parameter real vos_i      = 0.0;
    parameter real vos_q      = 0.0;
    parameter real rvq        = 1.628e6   from (0:inf);   // each of VQ's three filter sections
    parameter real cvq        = 12.02e-12 from (0:inf);
    parameter real rbuf_vq    = 42.97     from (0:inf);   // VQ's output impedance at the tone
    parameter real lbuf_vq    = 169.4e-6  from [0:inf);
    parameter real ckick      = 167.4e-15 from [0:inf);
    parameter real rkick      = 10e3      from (0:inf);   // kick switches' on resistance
    parameter real rkickc     = 50e3      from (0:inf);   // spreads the kick step over 15 ns

    // ------------------------------------------------------------------------
    // Internal quantities
    // ------------------------------------------------------------------------
    real vdd, pd_on, kick_on, bias_on;
    real iref_in, vz, vd, gma, gma_m, ia1, iint, ivi, vpre;
    real ia, ia_m, ib, iw, isense, irect_in, ifilt, iwin, target, ref, low, high;
    real tpole1, tpole2, tservo, tint, twin, csrc, csink;

    // smooth |v|, max(v, 0) and a logistic step, so that every branch stays continuous
    analog function real smooth_abs;
        input v, eps;
        real v, eps;
        smooth_abs = sqrt(v * v + eps * eps) - eps;
    endfunction

    analog function real smooth_pos;
        input v, eps;
        real v, eps;
        smooth_pos = 0.5 * (v + sqrt(v * v + eps * eps));
    endfunction

    // gm from a table in steps of 0.2 uA of tail, held below 0 and straight on past 1.6 uA
    analog function real table9;
        input tail, g0, g1, g2, g3, g4, g5, g6, g7, g8;
        real tail, g0, g1, g2, g3, g4, g5, g6, g7, g8;
        real position, lower, upper;
        integer index;
        begin
            position = max(tail, 0) / 0.2e-6;
            index = min(floor(position), 7);
            case (index)
                0: begin lower = g0; upper = g1; end
                1: begin lower = g1; upper = g2; end
                2: begin lower = g2; upper = g3; end
                3: begin lower = g3; upper = g4; end
                4: begin lower = g4; upper = g5; end
                5: begin lower = g5; upper = g6; end
                6: begin lower = g6; upper = g7; end
                default: begin lower = g7; upper = g8; end
            endcase
            table9 = lower + (upper - lower) * (position - index);
        end
    endfunction

    analog function real step;
        input v, width;
        real v, width;
        step = 0.5 * (1 + tanh(v / width));
    endfunction

    analog begin
        vdd     = V(vdda, vss);
        pd_on   = step(V(pd, vss) - vdd / 2, 0.05);
        kick_on = step(V(kick, vss) - vdd / 2, 0.05);

        // ---------------------------------------------------------------- bias
        // starts with a first-order lag once pd is released
        I(bias, vss) <+ 1e-6 * tbias * ddt(V(bias, vss));
        I(bias, vss) <+ 1e-6 * (V(bias, vss) - (1 - pd_on));
        bias_on = min(max(V(bias, vss), 0), 1);

        // IREF input, shunted in power-down
        I(iref, vss) <+ V(iref, vss) / riref + 1e-4 * pd_on * V(iref, vss);
        iref_in = max(V(iref, vss), 0) / riref;

        I(vdda, vss) <+ idd * bias_on;

        // ---------------------------------------------------------------- quiet reference
        // VMID through three RC sections, each held at VMID while kicked
        I(vmid, fa) <+ V(vmid, fa) * (1 / rvq + kick_on / rkick);
        I(fa, fb)   <+ V(fa, fb) / rvq;
        I(fb, fc)   <+ V(fb, fc) / rvq;
        I(fa, vss)  <+ cvq * ddt(V(fa, vss));
        I(fb, vss)  <+ cvq * ddt(V(fb, vss));
        I(fc, vss)  <+ cvq * ddt(V(fc, vss));
        I(vmid, fb) <+ kick_on * V(vmid, fb) / rkick;
        I(vmid, fc) <+ kick_on * V(vmid, fc) / rkick;

        // Buffer, a follower of the last section. Its output impedance is
        // mostly inductive at the tone (115 ohm, 43 ohm of it resistive, at
        // tt) and carries R's current, so it is kept as R and L.
        V(buffer)   <+ V(fc, vss) + rbuf_vq * I(buffer) + lbuf_vq * ddt(I(buffer));
        I(vmid, vq) <+ kick_on * V(vmid, vq) / rkick;

        // ---------------------------------------------------------------- passives
        I(z, vss) <+ c1 * ddt(V(z, vss));
        I(x, vss) <+ c2 * ddt(V(x, vss));
        I(z, vq)  <+ gz * V(z, vq);
        I(x, vq)  <+ (1 / r + gx) * V(x, vq);

        // kick: both integrators held at VQ, then a charge step from kick into x
        I(z, vq) <+ kick_on * V(z, vq) / rkick;
        I(x, vq) <+ kick_on * V(x, vq) / rkick;
        I(kickc, vss) <+ (V(kickc, vss) - vdd * kick_on) / rkickc;
        I(kickc, x)   <+ ckick * ddt(V(kickc, x));

        // ---------------------------------------------------------------- stage B
        vz = V(z, vq);
        ib = bias_on * gmb * vlb * tanh(vz / vlb);
        I(vss, x) <+ ib;

        // stage C closes on w and copies the current into w to the mirror,
        // B's and the DC servo's
        iw     = kw * ib - bias_on * 1e-6 * V(srv, vss);
        isense = ksense * iw;
        I(vss, iout) <+ kout * iw + bias_on * iout_dc;
        I(iout, vmid) <+ gout * V(iout, vmid);

        // ---------------------------------------------------------------- buffers
        I(vout_i, vss) <+ (V(vout_i, vss) - V(z, vss) - vos_i) / rbuf;
        I(vout_q, vss) <+ (V(vout_q, vss) - V(x, vss) - vos_q) / rbuf;

        // ---------------------------------------------------------------- amplitude loop
        // rectifier and its two ripple poles, in microamperes on rect and rect2
        tpole1   = 1 / (2 * `M_PI * fpole1);
        tpole2   = 1 / (2 * `M_PI * fpole2);
        irect_in = krect * smooth_abs(isense * 1e6, 1e-3);
        I(rect, vss)  <+ 1e-6 * tpole1 * ddt(V(rect, vss));
        I(rect, vss)  <+ 1e-6 * (V(rect, vss) - irect_in);
        I(rect2, vss) <+ 1e-6 * tpole2 * ddt(V(rect2, vss));
        I(rect2, vss) <+ 1e-6 * (V(rect2, vss) - V(rect, vss));
        ifilt = max(V(rect2, vss), 0) * 1e-6;

        // DC servo: the signed sense current through the same two poles
        // and its own, integrated into w, and held at zero while kicked. A
        // leak of 1 s keeps the integrator defined at DC.
        tservo = 1 / (2 * `M_PI * fsrv);
        tint   = 1 / max(abs(ksrv), 1);
        I(srv1, vss) <+ 1e-6 * tpole1 * ddt(V(srv1, vss));
        I(srv1, vss) <+ 1e-6 * (V(srv1, vss) - isense * 1e6);
        I(srv2, vss) <+ 1e-6 * tpole2 * ddt(V(srv2, vss));
        I(srv2, vss) <+ 1e-6 * (V(srv2, vss) - V(srv1, vss));
        I(srv3, vss) <+ 1e-6 * tservo * ddt(V(srv3, vss));
        I(srv3, vss) <+ 1e-6 * (V(srv3, vss) - V(srv2, vss));
        I(srv, vss)  <+ 1e-6 * tint * (ddt(V(srv, vss)) + V(srv, vss));
        I(srv, vss)  <+ -1e-6 * tint * ksrv * V(srv3, vss);
        I(srv, vss)  <+ 1e-6 * tint * kick_on * V(srv, vss) / 100e-9;

        // integrator, its sources saturating near the rails
        csrc  = 1 - exp(-smooth_pos(vdd - V(c, vss), 1e-3) / 0.1);
        csink = 1 - exp(-smooth_pos(V(c, vss), 1e-3) / 0.1);
        I(c, vss) <+ cint * ddt(V(c, vss));
        I(vss, c) <+ bias_on * (kref * iref_in * csrc - kint * ifilt * csink);

        // preset while kicked, to the voltage at which the V-to-I gives kpre IREF
        vpre = vvi + sqrt(kpre * iref_in / kvi + 1e-18);
        I(c, vss) <+ kick_on * (V(c, vss) - vpre) / rkick;

        // V-to-I with its clamp, boost and the proportional sink
        ivi  = kvi * pow(smooth_pos(V(c, vss) - vvi, 1e-3), 2);
        iint = ivi / pow(1 + pow(ivi / iclamp, 4), 0.25);
        ia1  = smooth_pos(bias_on * (iint + iboost) - kprop * ifilt, 5e-9);
        gma   = bias_on * table9(ia1, gma_p0, gma_p1, gma_p2, gma_p3, gma_p4,
                                 gma_p5, gma_p6, gma_p7, gma_p8);
        gma_m = bias_on * table9(ia1, gma_m0, gma_m1, gma_m2, gma_m3, gma_m4,
                                 gma_m5, gma_m6, gma_m7, gma_m8);

        // ---------------------------------------------------------------- stage A
        // senses VQ - x, drives -gmA v(x) into z and +gmA v(x) into x
        vd   = V(vq, x);
        ia   = gma * vla * tanh(vd / vla);
        ia_m = gma_m * vla * tanh(vd / vla);
        I(vss, z) <+ ia;
        I(x, vss) <+ ia_m;

        // ---------------------------------------------------------------- window
        // Continuous Schmitt trigger: the thresholds widen with the output
        // state itself, which a 100 ns lag keeps from an algebraic loop.
        twin = 1 / (2 * `M_PI * fwin);
        I(win, vss) <+ 1e-6 * twin * ddt(V(win, vss));
        I(win, vss) <+ 1e-6 * (V(win, vss) - V(rect2, vss));
        iwin   = V(win, vss) * 1e-6;
        ref    = kwin * kref * iref_in;
        low    = (win_low - win_hyst * V(ok, vss)) * ref;
        high   = (win_high + win_hyst * V(ok, vss)) * ref;
        target = (1 - kick_on) * bias_on
               * step(iwin - low, 0.005 * ref + 1e-12) * step(high - iwin, 0.005 * ref + 1e-12);
        I(ok, vss) <+ 1e-6 * 100e-9 * ddt(V(ok, vss));
        I(ok, vss) <+ 1e-6 * (V(ok, vss) - target);
        I(amp_ok, vss) <+ (V(amp_ok, vss) - vdd * V(ok, vss)) / 1e3;
    end
endmodule
