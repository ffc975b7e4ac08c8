// Capacitance multiplier as a two-terminal differential element
//
// Z = esr + 1/Y, Y = 1/plr + s*k*cb - s*k_ac*cb*wc/(s + wc), wc = 2*pi*corner.
// The part k_ac of K rides on the AC-coupled K path and falls away below the corner.
// plr is signed, because that path gives a negative parallel conductance near its corner.

`include "disciplines.vams"
`include "constants.vams"

module cmult(p, n);
    inout p, n;
    electrical p, n;
    electrical mid, lag;

    parameter real cb = 2e-12 from (0:inf);
    parameter real k = 100 from (0:inf);
    parameter real k_ac = 0 from [0:inf);
    parameter real corner = 1 from (0:inf);
    parameter real esr = 1e3 from (0:inf);
    parameter real plr = 1e12 exclude 0;

    real wc;

    analog begin
        wc = 2 * `M_PI * corner;

        // series resistance
        I(p, mid) <+ V(p, mid) / esr;

        // parallel conductance and the multiplied capacitance
        I(mid, n) <+ V(mid, n) / plr + ddt(k * cb * V(mid, n));

        // coupled part of K, lag = V(mid, n)*wc/(s + wc)
        I(mid, n) <+ -ddt(k_ac * cb * V(lag));
        I(lag) <+ V(lag) - V(mid, n) + ddt(V(lag)) / wc;
    end
endmodule
