// vm_model: behavioural vector modulator
`include "constants.vams"
`include "disciplines.vams"

module vm_model(inp, inn, outp, outn, si, sq, ci5, ci4, ci3, ci2, ci1, ci0,
                cq5, cq4, cq3, cq2, cq1, cq0, qt3, qt2, qt1, qt0,
                gt4, gt3, gt2, gt1, gt0, en, vdd12, vss);
    input inp, inn, si, sq, ci5, ci4, ci3, ci2, ci1, ci0, cq5, cq4, cq3, cq2, cq1, cq0;
    input qt3, qt2, qt1, qt0, gt4, gt3, gt2, gt1, gt0, en, vdd12, vss;
    output outp, outn;
    electrical inp, inn, outp, outn, si, sq, ci5, ci4, ci3, ci2, ci1, ci0;
    electrical cq5, cq4, cq3, cq2, cq1, cq0, qt3, qt2, qt1, qt0, gt4, gt3, gt2, gt1, gt0, en, vdd12, vss;
    electrical hi1, hi2, hi3, hiy, hq1, hq2, hq3, hqy, isum, p1, py, z1, z2;

    parameter real f0 = 26e9 from (0:inf);

    // network: H = (b0 + b1 s + b2 s^2 + b3 s^3)/(1 + a1 s + a2 s^2 + a3 s^3),
    // each numerator coefficient b + b_d1 d + b_d2 d^2 + b_d3 d^3 in d = qt - 8
    parameter real hib0 = 0.0, hib0d1 = 0.0, hib0d2 = 0.0, hib0d3 = 0.0;
    parameter real hib1 = 0.0, hib1d1 = 0.0, hib1d2 = 0.0, hib1d3 = 0.0;
    parameter real hib2 = 0.0, hib2d1 = 0.0, hib2d2 = 0.0, hib2d3 = 0.0;
    parameter real hib3 = 0.0, hib3d1 = 0.0, hib3d2 = 0.0, hib3d3 = 0.0;
    parameter real hia1 = 1.0, hia2 = 1.0, hia3 = 1.0 from (0:inf);
    parameter real hqb0 = 0.0, hqb0d1 = 0.0, hqb0d2 = 0.0, hqb0d3 = 0.0;
    parameter real hqb1 = 0.0, hqb1d1 = 0.0, hqb1d2 = 0.0, hqb1d3 = 0.0;
    parameter real hqb2 = 0.0, hqb2d1 = 0.0, hqb2d2 = 0.0, hqb2d3 = 0.0;
    parameter real hqb3 = 0.0, hqb3d1 = 0.0, hqb3d2 = 0.0, hqb3d3 = 0.0;
    parameter real hqa1 = 1.0, hqa2 = 1.0, hqa3 = 1.0 from (0:inf);

    // slices: gain at f0 (A/V) at the knot codes, sign positive, GT = 16
    parameter real gir0 = 0.0, gir1 = 0.0, gir2 = 0.0, gir3 = 0.0, gir4 = 0.0, gir6 = 0.0;
    parameter real gir8 = 0.0, gir12 = 0.0, gir15 = 0.0, gir16 = 0.0, gir24 = 0.0, gir31 = 0.0;
    parameter real gir32 = 0.0, gir40 = 0.0, gir48 = 0.0, gir63 = 0.0;

    parameter real gii0 = 0.0, gii1 = 0.0, gii2 = 0.0, gii3 = 0.0, gii4 = 0.0, gii6 = 0.0;
    parameter real gii8 = 0.0, gii12 = 0.0, gii15 = 0.0, gii16 = 0.0, gii24 = 0.0, gii31 = 0.0;
    parameter real gii32 = 0.0, gii40 = 0.0, gii48 = 0.0, gii63 = 0.0;

    parameter real gqr0 = 0.0, gqr1 = 0.0, gqr2 = 0.0, gqr3 = 0.0, gqr4 = 0.0, gqr6 = 0.0;
    parameter real gqr8 = 0.0, gqr12 = 0.0, gqr15 = 0.0, gqr16 = 0.0, gqr24 = 0.0, gqr31 = 0.0;
    parameter real gqr32 = 0.0, gqr40 = 0.0, gqr48 = 0.0, gqr63 = 0.0;

    parameter real gqi0 = 0.0, gqi1 = 0.0, gqi2 = 0.0, gqi3 = 0.0, gqi4 = 0.0, gqi6 = 0.0;
    parameter real gqi8 = 0.0, gqi12 = 0.0, gqi15 = 0.0, gqi16 = 0.0, gqi24 = 0.0, gqi31 = 0.0;
    parameter real gqi32 = 0.0, gqi40 = 0.0, gqi48 = 0.0, gqi63 = 0.0;

    // GT: M = 1 + m1 e + m2 e^2 (complex), e = gt - 16
    parameter real mi1r = 0.0, mi1i = 0.0, mi2r = 0.0, mi2i = 0.0;
    parameter real mq1r = 0.0, mq1i = 0.0, mq2r = 0.0, mq2i = 0.0;

    // slices' common frequency factor: P = (pb0 + pb1 s)/(1 + pa1 s)
    parameter real pb0 = 1.0, pb1 = 0.0, pa1 = 1.0 from (0:inf);

    // shared load and followers: Z = (zb0 + zb1 s + zb2 s^2)/(1 + za1 s + za2 s^2), ohm
    parameter real zb0 = 0.0, zb1 = 0.0, zb2 = 0.0, za1 = 1.0, za2 = 1.0;

    // power-down: isolation at f0, dB, taken as flat over the band
    parameter real iso_db = 200.0 from [0:inf);

    real w0, vin, th, c, d, e, sgi, sgq, on, vout;
    real gr, gi, mr, mi, kr, ki, ir, ii, qr, qi;
    real b0, b1, b2, b3;

    analog function real ramp;
        input x, lo, hi;
        real x, lo, hi;
        ramp = min(max((x - lo)/(hi - lo), 0.0), 1.0);
    endfunction

    analog function integer bit;
        input v, half;
        real v, half;
        bit = v > half ? 1 : 0;
    endfunction

    // Vout/(Vs/2) = Z P [sI GI(ci) MI(gt) HI(s,qt) + sQ GQ(cq) MQ(gt) HQ(s,qt)], s normalised
    // to 2 pi f0, with EN high; 10^(-iso_db/20) with EN low. A complex slice gain g = gr + j gi
    // acts as gr v + gi (dv/dt)/w0, exact at f0. OpenVAF has no Laplace operators, so each filter
    // is ddt on internal nodes held by unit conductances.
    analog begin
        w0 = 2*`M_PI*f0;
        vin = V(inp, inn)/2;
        th = V(vdd12, vss)/2;

        // I network
        d = 8*bit(V(qt3, vss), th) + 4*bit(V(qt2, vss), th) + 2*bit(V(qt1, vss), th)
            + bit(V(qt0, vss), th) - 8;
        b0 = hib0 + d*(hib0d1 + d*(hib0d2 + d*hib0d3));
        b1 = hib1 + d*(hib1d1 + d*(hib1d2 + d*hib1d3));
        b2 = hib2 + d*(hib2d1 + d*(hib2d2 + d*hib2d3));
        b3 = hib3 + d*(hib3d1 + d*(hib3d2 + d*hib3d3));
        I(hi1) <+ ddt(V(hi1))/w0 - V(hi2);
        I(hi2) <+ ddt(V(hi2))/w0 - V(hi3);
        I(hi3) <+ hia3*ddt(V(hi3))/w0 + hia2*V(hi3) + hia1*V(hi2) + V(hi1) - vin;
        I(hiy) <+ V(hiy) - (b0*V(hi1) + b1*V(hi2) + b2*V(hi3)
            + b3*(vin - hia2*V(hi3) - hia1*V(hi2) - V(hi1))/hia3);

        // Q network
        b0 = hqb0 + d*(hqb0d1 + d*(hqb0d2 + d*hqb0d3));
        b1 = hqb1 + d*(hqb1d1 + d*(hqb1d2 + d*hqb1d3));
        b2 = hqb2 + d*(hqb2d1 + d*(hqb2d2 + d*hqb2d3));
        b3 = hqb3 + d*(hqb3d1 + d*(hqb3d2 + d*hqb3d3));
        I(hq1) <+ ddt(V(hq1))/w0 - V(hq2);
        I(hq2) <+ ddt(V(hq2))/w0 - V(hq3);
        I(hq3) <+ hqa3*ddt(V(hq3))/w0 + hqa2*V(hq3) + hqa1*V(hq2) + V(hq1) - vin;
        I(hqy) <+ V(hqy) - (b0*V(hq1) + b1*V(hq2) + b2*V(hq3)
            + b3*(vin - hqa2*V(hq3) - hqa1*V(hq2) - V(hq1))/hqa3);

        // GT
        e = 16*bit(V(gt4, vss), th) + 8*bit(V(gt3, vss), th) + 4*bit(V(gt2, vss), th)
            + 2*bit(V(gt1, vss), th) + bit(V(gt0, vss), th) - 16;

        // I slice
        c = 32*bit(V(ci5, vss), th) + 16*bit(V(ci4, vss), th) + 8*bit(V(ci3, vss), th)
            + 4*bit(V(ci2, vss), th) + 2*bit(V(ci1, vss), th) + bit(V(ci0, vss), th);
        gr =
        gir0
            + (gir1 - gir0)*ramp(c, 0, 1)
            + (gir2 - gir1)*ramp(c, 1, 2)
            + (gir3 - gir2)*ramp(c, 2, 3)
            + (gir4 - gir3)*ramp(c, 3, 4)
            + (gir6 - gir4)*ramp(c, 4, 6)
            + (gir8 - gir6)*ramp(c, 6, 8)
            + (gir12 - gir8)*ramp(c, 8, 12)
            + (gir15 - gir12)*ramp(c, 12, 15)
            + (gir16 - gir15)*ramp(c, 15, 16)
            + (gir24 - gir16)*ramp(c, 16, 24)
            + (gir31 - gir24)*ramp(c, 24, 31)
            + (gir32 - gir31)*ramp(c, 31, 32)
            + (gir40 - gir32)*ramp(c, 32, 40)
            + (gir48 - gir40)*ramp(c, 40, 48)
            + (gir63 - gir48)*ramp(c, 48, 63);
        gi =
        gii0
            + (gii1 - gii0)*ramp(c, 0, 1)
            + (gii2 - gii1)*ramp(c, 1, 2)
            + (gii3 - gii2)*ramp(c, 2, 3)
            + (gii4 - gii3)*ramp(c, 3, 4)
            + (gii6 - gii4)*ramp(c, 4, 6)
            + (gii8 - gii6)*ramp(c, 6, 8)
            + (gii12 - gii8)*ramp(c, 8, 12)
            + (gii15 - gii12)*ramp(c, 12, 15)
            + (gii16 - gii15)*ramp(c, 15, 16)
            + (gii24 - gii16)*ramp(c, 16, 24)
            + (gii31 - gii24)*ramp(c, 24, 31)
            + (gii32 - gii31)*ramp(c, 31, 32)
            + (gii40 - gii32)*ramp(c, 32, 40)
            + (gii48 - gii40)*ramp(c, 40, 48)
            + (gii63 - gii48)*ramp(c, 48, 63);
        mr = 1 + mi1r*e + mi2r*e*e;
        mi = mi1i*e + mi2i*e*e;
        sgi = bit(V(si, vss), th) ? -1.0 : 1.0;
        ir = sgi*(gr*mr - gi*mi);
        ii = sgi*(gr*mi + gi*mr);

        // Q slice
        c = 32*bit(V(cq5, vss), th) + 16*bit(V(cq4, vss), th) + 8*bit(V(cq3, vss), th)
            + 4*bit(V(cq2, vss), th) + 2*bit(V(cq1, vss), th) + bit(V(cq0, vss), th);
        gr =
        gqr0
            + (gqr1 - gqr0)*ramp(c, 0, 1)
            + (gqr2 - gqr1)*ramp(c, 1, 2)
            + (gqr3 - gqr2)*ramp(c, 2, 3)
            + (gqr4 - gqr3)*ramp(c, 3, 4)
            + (gqr6 - gqr4)*ramp(c, 4, 6)
            + (gqr8 - gqr6)*ramp(c, 6, 8)
            + (gqr12 - gqr8)*ramp(c, 8, 12)
            + (gqr15 - gqr12)*ramp(c, 12, 15)
            + (gqr16 - gqr15)*ramp(c, 15, 16)
            + (gqr24 - gqr16)*ramp(c, 16, 24)
            + (gqr31 - gqr24)*ramp(c, 24, 31)
            + (gqr32 - gqr31)*ramp(c, 31, 32)
            + (gqr40 - gqr32)*ramp(c, 32, 40)
            + (gqr48 - gqr40)*ramp(c, 40, 48)
            + (gqr63 - gqr48)*ramp(c, 48, 63);
        gi =
        gqi0
            + (gqi1 - gqi0)*ramp(c, 0, 1)
            + (gqi2 - gqi1)*ramp(c, 1, 2)
            + (gqi3 - gqi2)*ramp(c, 2, 3)
            + (gqi4 - gqi3)*ramp(c, 3, 4)
            + (gqi6 - gqi4)*ramp(c, 4, 6)
            + (gqi8 - gqi6)*ramp(c, 6, 8)
            + (gqi12 - gqi8)*ramp(c, 8, 12)
            + (gqi15 - gqi12)*ramp(c, 12, 15)
            + (gqi16 - gqi15)*ramp(c, 15, 16)
            + (gqi24 - gqi16)*ramp(c, 16, 24)
            + (gqi31 - gqi24)*ramp(c, 24, 31)
            + (gqi32 - gqi31)*ramp(c, 31, 32)
            + (gqi40 - gqi32)*ramp(c, 32, 40)
            + (gqi48 - gqi40)*ramp(c, 40, 48)
            + (gqi63 - gqi48)*ramp(c, 48, 63);
        mr = 1 + mq1r*e + mq2r*e*e;
        mi = mq1i*e + mq2i*e*e;
        sgq = bit(V(sq, vss), th) ? -1.0 : 1.0;
        qr = sgq*(gr*mr - gi*mi);
        qi = sgq*(gr*mi + gi*mr);

        // sum of the slices' currents
        I(isum) <+ V(isum) - (ir*V(hiy) + ii*ddt(V(hiy))/w0 + qr*V(hqy) + qi*ddt(V(hqy))/w0);

        // slices' frequency factor
        I(p1) <+ pa1*ddt(V(p1))/w0 + V(p1) - V(isum);
        I(py) <+ V(py) - ((pb1/pa1)*V(isum) + (pb0 - pb1/pa1)*V(p1));

        // load and followers
        I(z1) <+ ddt(V(z1))/w0 - V(z2);
        I(z2) <+ za2*ddt(V(z2))/w0 + za1*V(z2) + V(z1) - V(py);

        // output, or the isolation in power-down
        // The filters run on in power-down, so the output returns at once when EN rises; the
        // macro's own wake is not modelled.
        on = bit(V(en, vss), th);
        vout = on*(zb0*V(z1) + zb1*V(z2) + zb2*(V(py) - za1*V(z2) - V(z1))/za2)
            + (1 - on)*pow(10, -iso_db/20)*vin;
        V(outp, vss) <+ 0.5*vout;
        V(outn, vss) <+ -0.5*vout;
    end
endmodule
