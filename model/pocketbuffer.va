// Bulk-driven FD-DDA

`include "disciplines.vams"
`include "constants.vams"

module pb_fdda_model(in1p, in1n, in2p, in2n, sensep, sensen, outp, outn, vcm, en, ibias, vdd, vss);
inout in1p, in1n, in2p, in2n, sensep, sensen, outp, outn, vcm, en, ibias, vdd, vss;
electrical in1p, in1n, in2p, in2n, sensep, sensen, outp, outn, vcm, en, ibias, vdd, vss;
electrical x, y, mx, my, fb, state;

// input cells: half sink current and ln g(v) = l1 u + l2 u^2 + l3 u^3, u = v - vlaw
(* type="instance" *) parameter real ib_a = 80e-9 from (0:inf);
(* type="instance" *) parameter real ib_b = 80e-9 from (0:inf);
(* type="instance" *) parameter real la1 = -5.0;
(* type="instance" *) parameter real la2 = 0.0;
(* type="instance" *) parameter real la3 = 0.0;
(* type="instance" *) parameter real lb1 = -5.0;
(* type="instance" *) parameter real lb2 = 0.0;
(* type="instance" *) parameter real lb3 = 0.0;
(* type="instance" *) parameter real vlaw = 0.4;
(* type="instance" *) parameter real span = 0.1 from (0:inf);

// first-stage loads at x and y: fixed part, steered part and output conductance
(* type="instance" *) parameter real vx0 = 0.22;
(* type="instance" *) parameter real ix0 = 0.0;
(* type="instance" *) parameter real gox = 1e-9 from [0:inf);
(* type="instance" *) parameter real ist0 = 80e-9 from (0:inf);
(* type="instance" *) parameter real gst = 2e-6 from (0:inf);
(* type="instance" *) parameter real cx = 0.6e-12 from (0:inf);

// CMFB cell: sense current with ln g of a sense device against its bulk less vcm, diode law at vcmfb
(* type="instance" *) parameter real vfb0 = 0.3;
(* type="instance" *) parameter real is0 = 40e-9 from (0:inf);
(* type="instance" *) parameter real lc1 = -5.0;
(* type="instance" *) parameter real lc2 = 0.0;
(* type="instance" *) parameter real lc3 = 0.0;
(* type="instance" *) parameter real id0 = 40e-9 from (0:inf);
(* type="instance" *) parameter real gd = 1e-6 from (0:inf);
(* type="instance" *) parameter real cfb = 0.5e-12 from (0:inf);

// output stages: driver law, source current, Rc and Cc
(* type="instance" *) parameter real i2 = 200e-9 from (0:inf);
(* type="instance" *) parameter real gm2 = 6.5e-6 from (0:inf);
(* type="instance" *) parameter real go2 = 20e-9 from [0:inf);
(* type="instance" *) parameter real vo0 = 0.4;
(* type="instance" *) parameter real rc = 500e3 from (0:inf);
(* type="instance" *) parameter real cc = 3.3e-12 from (0:inf);
(* type="instance" *) parameter real cout = 0.1e-12 from [0:inf);

// inputs: capacitance and source-well forward current i = iin0 exp(kin (v - vlaw))
(* type="instance" *) parameter real cin = 0.2e-12 from [0:inf);
(* type="instance" *) parameter real csense = 0.1e-12 from [0:inf);
(* type="instance" *) parameter real cvcm = 0.1e-12 from [0:inf);
(* type="instance" *) parameter real iin0 = 10e-12 from [0:inf);
(* type="instance" *) parameter real kin = -30.0;

// bias, supply and enable
(* type="instance" *) parameter real iref = 40e-9 from (0:inf);
(* type="instance" *) parameter real vref0 = 0.3;
(* type="instance" *) parameter real vslope = 0.04 from (0:inf);
(* type="instance" *) parameter real iaux = 200e-9 from [0:inf);
(* type="instance" *) parameter real tau = 50e-6 from (0:inf);
(* type="instance" *) parameter real gclamp = 10e-6 from (0:inf);

real on, level, ga1p, ga1n, gb2p, gb2n, share_a, share_b, ua, ub;
real load_x, load_y, drive_p, drive_n, sense, diode;

// exp continued as a straight line above 20, so that Newton steps far from the solution stay finite
analog function real safexp;
    input a;
    real a;
    begin
        if (a < 20)
            safexp = exp(a);
        else
            safexp = exp(20) * (1 + a - 20);
    end
endfunction

// the fitted polynomial inside +-span, continued along its tangent outside, where no sweep reached
analog function real lng;
    input u, l1, l2, l3, span;
    real u, l1, l2, l3, span, inside;
    begin
        inside = min(max(u, -span), span);
        lng = (l1 + (l2 + l3 * inside) * inside) * inside + (l1 + (2 * l2 + 3 * l3 * inside) * inside) * (u - inside);
    end
endfunction

analog begin
    // enable state: first-order lag of the enable level, on the vbn charging time
    level = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.03));
    I(state) <+ V(state) - level;
    I(state) <+ ddt(tau * V(state));
    on = V(state);

    // cell laws: each main device mirrors its replica, the replicas share 2 Ib
    ga1p = lng(V(in1p, vss) - vlaw, la1, la2, la3, span);
    ga1n = lng(V(in1n, vss) - vlaw, la1, la2, la3, span);
    gb2p = lng(V(in2p, vss) - vlaw, lb1, lb2, lb3, span);
    gb2n = lng(V(in2n, vss) - vlaw, lb1, lb2, lb3, span);
    share_a = 1 / (1 + safexp(ga1n - ga1p));
    share_b = 1 / (1 + safexp(gb2n - gb2p));

    // first stage: cells into x and y, loads from x and y to vss
    I(vdd, x) <+ on * (2 * ib_a * share_a + 2 * ib_b * share_b);
    I(vdd, y) <+ on * (2 * ib_a * (1 - share_a) + 2 * ib_b * (1 - share_b));
    load_x = ib_a + ib_b - ix0 - ist0 + gox * (V(x, vss) - vx0) + ist0 * safexp(gst / ist0 * (V(fb, vss) - vfb0));
    load_y = ib_a + ib_b - ix0 - ist0 + gox * (V(y, vss) - vx0) + ist0 * safexp(gst / ist0 * (V(fb, vss) - vfb0));
    I(x, vss) <+ on * load_x;
    I(y, vss) <+ on * load_y;
    I(x, vss) <+ ddt(cx * V(x, vss));
    I(y, vss) <+ ddt(cx * V(y, vss));

    // CMFB: each sense device mirrors a replica whose bulk is at vcm, both into the vcmfb diode
    sense = 0.5 * is0 * (safexp(lng(V(sensep, vcm), lc1, lc2, lc3, span)) + safexp(lng(V(sensen, vcm), lc1, lc2, lc3, span)));
    diode = id0 * safexp(gd / id0 * (V(fb, vss) - vfb0));
    I(vdd, fb) <+ on * sense;
    I(fb, vss) <+ on * diode;
    I(fb, vss) <+ ddt(cfb * V(fb, vss));

    // class-A output stages with Rc and Cc
    drive_p = i2 * safexp(gm2 / i2 * (V(x, vss) - vx0)) + go2 * (V(outp, vss) - vo0);
    drive_n = i2 * safexp(gm2 / i2 * (V(y, vss) - vx0)) + go2 * (V(outn, vss) - vo0);
    I(vdd, outp) <+ on * i2;
    I(vdd, outn) <+ on * i2;
    I(outp, vss) <+ on * drive_p;
    I(outn, vss) <+ on * drive_n;
    I(x, mx) <+ V(x, mx) / rc;
    I(y, my) <+ V(y, my) / rc;
    I(mx, outp) <+ ddt(cc * V(mx, outp));
    I(my, outn) <+ ddt(cc * V(my, outn));
    I(outp, vss) <+ ddt(cout * V(outp, vss));
    I(outn, vss) <+ ddt(cout * V(outn, vss));

    // inputs: well capacitance and source-well forward current
    I(in1p, vss) <+ ddt(cin * V(in1p, vss));
    I(in1n, vss) <+ ddt(cin * V(in1n, vss));
    I(in2p, vss) <+ ddt(cin * V(in2p, vss));
    I(in2n, vss) <+ ddt(cin * V(in2n, vss));
    I(sensep, vss) <+ ddt(csense * V(sensep, vss));
    I(sensen, vss) <+ ddt(csense * V(sensen, vss));
    I(vcm, vss) <+ ddt(cvcm * V(vcm, vss));
    I(vdd, in1p) <+ on * iin0 * safexp(kin * (V(in1p, vss) - vlaw));
    I(vdd, in1n) <+ on * iin0 * safexp(kin * (V(in1n, vss) - vlaw));
    I(vdd, in2p) <+ on * iin0 * safexp(kin * (V(in2p, vss) - vlaw));
    I(vdd, in2n) <+ on * iin0 * safexp(kin * (V(in2n, vss) - vlaw));

    // bias: reference diode on ibias, the other branches straight from vdd
    I(ibias, vss) <+ on * iref * safexp((V(ibias, vss) - vref0) / vslope);
    I(vdd, vss) <+ on * iaux;

    // power-down clamps: outputs to vcm, x, y and vcmfb to vss
    I(outp, vcm) <+ (1 - on) * gclamp * V(outp, vcm);
    I(outn, vcm) <+ (1 - on) * gclamp * V(outn, vcm);
    I(x, vss) <+ (1 - on) * gclamp * V(x, vss);
    I(y, vss) <+ (1 - on) * gclamp * V(y, vss);
    I(fb, vss) <+ (1 - on) * gclamp * V(fb, vss);
end
endmodule
