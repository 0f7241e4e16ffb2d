`include "constants.vams"
`include "disciplines.vams"

// acc in g (1 V = 1 g) pushes the mass toward e2; xo is x in um (1 V = 1 um), positive toward e1
// clamp (0 to 1 V) holds the mass at xset (um), for benches that start from balance
module silpend_sensor(e1, e2, mass, acc, xo, clamp, xset);
    inout e1, e2, mass;
    input acc, clamp, xset;
    output xo;
    electrical e1, e2, mass, acc, xo, clamp, xset;
    electrical xn, vn;

    parameter real c0 = 140e-12 from (0:inf);
    parameter real cpar = 15e-12 from [0:inf);
    parameter real d0 = 10e-6 from (0:inf);
    parameter real m = 0.64e-6 from (0:inf);
    parameter real f0 = 1050 from (0:inf);
    parameter real q = 50.2 from (0:inf);
    parameter real stop = 0.8 from (0:1);
    parameter real g0 = 9.80665;

    real w0, k, b, x, v, c1, c2, f1, f2, fstop, fclamp, hold, ftotal;

    analog begin
        w0 = 2 * `M_PI * f0;
        k = m * w0 * w0;
        b = m * w0 / q;

        // state in um: xn is x, vn is v / w0
        x = V(xn) * 1e-6;
        v = V(vn) * 1e-6 * w0;

        c1 = c0 * d0 / (d0 - x);
        c2 = c0 * d0 / (d0 + x);
        f1 = 0.5 * V(e1, mass) * V(e1, mass) * c0 * d0 / ((d0 - x) * (d0 - x));
        f2 = 0.5 * V(e2, mass) * V(e2, mass) * c0 * d0 / ((d0 + x) * (d0 + x));

        // end stops: stiff and lossy contact
        fstop = 0;
        if (x > stop * d0)
            fstop = -100 * k * (x - stop * d0) - 20 * b * v;
        else if (x < -stop * d0)
            fstop = -100 * k * (x + stop * d0) - 20 * b * v;

        // bench clamp, critically damped
        hold = min(max(V(clamp), 0), 1);
        fclamp = -hold * (1e4 * k * (x - V(xset) * 1e-6) + 2 * sqrt(1e4 * k * m) * v);

        ftotal = f1 - f2 - k * x - b * v - m * g0 * V(acc) + fstop + fclamp;

        // equations scaled by w0 so that both stay near unity
        I(xn) <+ V(vn) - ddt(V(xn)) / w0;
        I(vn) <+ ftotal / m * 1e6 / (w0 * w0) - ddt(V(vn)) / w0;

        I(e1, mass) <+ ddt(c1 * V(e1, mass));
        I(e2, mass) <+ ddt(c2 * V(e2, mass));
        I(e1) <+ ddt(cpar * V(e1));
        I(e2) <+ ddt(cpar * V(e2));

        V(xo) <+ V(xn);
    end
endmodule
