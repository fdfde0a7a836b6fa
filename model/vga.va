// Small-signal model of the dB-linear TGC amplifier, gain against vc, its poles and input noise.

`include "disciplines.vams"
`include "constants.vams"

module vga(inp, inn, outp, outn, vc);
    inout inp, inn, outp, outn, vc;
    electrical inp, inn, outp, outn, vc;
    electrical xp, xn, g1p, g1n, o1p, o1n, g2p, g2n, o2p, o2n, g3p, g3n, bp, bn, nz;

    // CONTROL LAW
    parameter real a = 0.36 from (0:inf);          // control input scale
    parameter real vc0 = 0.8;                      // centre of the law in vc
    parameter real u = 0.18 from (0:inf);          // M1 overdrive at the centre
    parameter real n_c = 1.3 from (0:inf);
    parameter real is_c = 1e-7 from (0:inf);       // M1 specific current
    parameter real theta_c = 0 from (-0.1:inf);    // mobility reduction per unit of inversion charge
    parameter real i0c = 1e-6 from (0:inf);        // floor of each Ia/8 and Ib/8 copy
    parameter real ia_lim = 16e-6 from (0:inf);    // Ia/8 held by the branch limit
    parameter real ib_lim = 16e-6 from (0:inf);
    parameter real x_soft = 0.05 from (0:inf);     // width of the bend into the limit, in x

    // GAIN STAGES
    parameter real np1 = 1.5 from (0:inf);
    parameter real isp1 = 1e-4 from (0:inf);
    parameter real nl1 = 1.2 from (0:inf);
    parameter real isl1 = 3e-7 from (0:inf);
    parameter real share1 = 0.0833 from (0:inf);   // load current as a fraction of Ib
    parameter real lp1 = 0 from [0:inf);           // output conductance per ampere of pair current
    parameter real ll1 = 0 from [0:inf);           // output conductance per ampere of load current
    parameter real cn1 = 200e-15 from [0:inf);
    parameter real cgs1 = 1e-12 from [0:inf);
    parameter real cgd1 = 70e-15 from [0:inf);
    parameter real np2 = 1.5 from (0:inf);
    parameter real isp2 = 1e-4 from (0:inf);
    parameter real nl2 = 1.2 from (0:inf);
    parameter real isl2 = 3e-7 from (0:inf);
    parameter real share2 = 0.21875 from (0:inf);
    parameter real lp2 = 0 from [0:inf);
    parameter real ll2 = 0 from [0:inf);
    parameter real cn2 = 200e-15 from [0:inf);
    parameter real cgs2 = 200e-15 from [0:inf);
    parameter real cgd2 = 20e-15 from [0:inf);

    // COUPLINGS, each a series C, a bottom plate on the driving node and R to its bias
    parameter real cc0 = 10e-12 from (0:inf);
    parameter real cb0 = 200e-15 from [0:inf);
    parameter real rc0 = 1.2e6 from (0:inf);
    parameter real cc1 = 2e-12 from (0:inf);
    parameter real cb1 = 40e-15 from [0:inf);
    parameter real rc1 = 1e6 from (0:inf);
    parameter real cc2 = 2e-12 from (0:inf);
    parameter real cb2 = 40e-15 from [0:inf);
    parameter real rc2 = 1e6 from (0:inf);

    // BUFFER
    parameter real ab = 0.8 from (0:inf);
    parameter real fb = 50e6 from (0:inf);         // pole with the ADC load
    parameter real cib = 20e-15 from [0:inf);
    parameter real vocm = 0.55;

    // INPUT NOISE
    parameter real en = 10e-9 from [0:inf);        // white density at the input, V/rtHz
    parameter real fc = 100e3 from [0:inf);        // flicker corner

    real ut, x, x_hi, x_lo, xl, ia, ib;
    real ip1, il1, gm1, go1, ip2, il2, gm2, go2;

    analog function real drain;                    // EKV charge law, Is q^2 / (1 + theta q)
        input v, is, theta;
        real v, is, theta, q;
        begin
            q = ln(1 + exp(v));
            drain = is * q * q / (1 + theta * q);
        end
    endfunction

    analog function real overdrive;                // inverse of drain, in units of 2 n UT
        input i, is, theta;
        real i, is, theta, r, q;
        begin
            r = i / is;
            q = (r * theta + sqrt(r * r * theta * theta + 4 * r)) / 2;
            overdrive = ln(exp(q) - 1);
        end
    endfunction

    analog function real soft;                     // softplus of width w
        input z, w;
        real z, w;
        soft = w * ln(1 + exp(z / w));
    endfunction

    analog function real gm_ekv;                   // EKV interpolation of gm
        input i, n, is, ut;
        real i, n, is, ut, r;
        begin
            r = sqrt(i / is);
            gm_ekv = i / (n * ut) * (1 - exp(-r)) / r;
        end
    endfunction

    analog begin
        ut = `P_K * $temperature / `P_Q;

        // Control law
        x = a * (V(vc) - vc0) / u;
        x_hi = overdrive(ia_lim - i0c, is_c, theta_c) * 2 * n_c * ut / u - 1;
        x_lo = 1 - overdrive(ib_lim - i0c, is_c, theta_c) * 2 * n_c * ut / u;
        xl = x - soft(x - x_hi, x_soft) + soft(x_lo - x, x_soft);
        ia = i0c + drain(u * (1 + xl) / (2 * n_c * ut), is_c, theta_c);
        ib = i0c + drain(u * (1 - xl) / (2 * n_c * ut), is_c, theta_c);

        // Stage currents: each pair device carries Ia/2, four Ia/8 copies
        ip1 = 4 * ia;
        il1 = 8 * share1 * ib;
        gm1 = gm_ekv(ip1, np1, isp1, ut);
        go1 = gm_ekv(il1, nl1, isl1, ut) + lp1 * ip1 + ll1 * il1;
        ip2 = 4 * ia;
        il2 = 8 * share2 * ib;
        gm2 = gm_ekv(ip2, np2, isp2, ut);
        go2 = gm_ekv(il2, nl2, isl2, ut) + lp2 * ip2 + ll2 * il2;

        // Input noise in series with the input
        I(nz) <+ V(nz);
        I(nz) <+ white_noise(en * en, "white");
        I(nz) <+ flicker_noise(en * en * fc, 1.0, "flicker");
        V(xp) <+ V(inp) + V(nz) / 2;
        V(xn) <+ V(inn) - V(nz) / 2;

        // Input coupling
        I(inp) <+ ddt(cb0 * V(inp));
        I(inn) <+ ddt(cb0 * V(inn));
        I(xp, g1p) <+ ddt(cc0 * V(xp, g1p));
        I(xn, g1n) <+ ddt(cc0 * V(xn, g1n));
        I(g1p) <+ V(g1p) / rc0;
        I(g1n) <+ V(g1n) / rc0;

        // Stage 1
        I(g1p) <+ ddt(cgs1 * V(g1p));
        I(g1n) <+ ddt(cgs1 * V(g1n));
        I(g1p, o1n) <+ ddt(cgd1 * V(g1p, o1n));
        I(g1n, o1p) <+ ddt(cgd1 * V(g1n, o1p));
        I(o1p) <+ gm1 * (V(g1n) - V(g1p)) / 2 + go1 * V(o1p) + ddt((cn1 + cb1) * V(o1p));
        I(o1n) <+ gm1 * (V(g1p) - V(g1n)) / 2 + go1 * V(o1n) + ddt((cn1 + cb1) * V(o1n));

        // Coupling to stage 2
        I(o1p, g2p) <+ ddt(cc1 * V(o1p, g2p));
        I(o1n, g2n) <+ ddt(cc1 * V(o1n, g2n));
        I(g2p) <+ V(g2p) / rc1;
        I(g2n) <+ V(g2n) / rc1;

        // Stage 2
        I(g2p) <+ ddt(cgs2 * V(g2p));
        I(g2n) <+ ddt(cgs2 * V(g2n));
        I(g2p, o2n) <+ ddt(cgd2 * V(g2p, o2n));
        I(g2n, o2p) <+ ddt(cgd2 * V(g2n, o2p));
        I(o2p) <+ gm2 * (V(g2n) - V(g2p)) / 2 + go2 * V(o2p) + ddt((cn2 + cb2) * V(o2p));
        I(o2n) <+ gm2 * (V(g2p) - V(g2n)) / 2 + go2 * V(o2n) + ddt((cn2 + cb2) * V(o2n));

        // Coupling to the buffer
        I(o2p, g3p) <+ ddt(cc2 * V(o2p, g3p));
        I(o2n, g3n) <+ ddt(cc2 * V(o2n, g3n));
        I(g3p) <+ V(g3p) / rc2 + ddt(cib * V(g3p));
        I(g3n) <+ V(g3n) / rc2 + ddt(cib * V(g3n));

        // Buffer, a gain and a pole
        I(bp) <+ V(bp) - ab * V(g3p) + ddt(V(bp) / (2 * `M_PI * fb));
        I(bn) <+ V(bn) - ab * V(g3n) + ddt(V(bn) / (2 * `M_PI * fb));
        V(outp) <+ vocm + V(bp);
        V(outn) <+ vocm + V(bn);
    end
endmodule
