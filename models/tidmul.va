// Tidmul filter model: Gm1 and Gm2 around the multiplier, output common mode held ideally
//
// Each Gm is the current into one output per volt of differential input. The multiplier
// carries the equations of cmult.va (OpenVAF can't instantiate one module in another).

`include "disciplines.vams"
`include "constants.vams"

module tidmul(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical mid, lag;

    // transconductors and common-mode hold
    parameter real gm1 = 630e-9 from [0:inf);
    parameter real gm2 = 126e-9 from [0:inf);
    parameter real vcm = 0.45;
    parameter real gcm = 1e-3 from (0:inf);

    // multiplier, as fitted
    parameter real cb = 2e-12 from (0:inf);
    parameter real k = 100 from (0:inf);
    parameter real k_ac = 0 from [0:inf);
    parameter real corner = 1 from (0:inf);
    parameter real esr = 1e3 from (0:inf);
    parameter real plr = 1e12 exclude 0;

    real wc;

    analog begin
        wc = 2 * `M_PI * corner;

        // Gm1 in, Gm2 back from the output
        I(outn, outp) <+ gm1 * V(inp, inn);
        I(outp, outn) <+ gm2 * V(outp, outn);

        // The CMFB pulls only the common mode, so it doesn't load the differential output.
        I(outp) <+ gcm * ((V(outp) + V(outn)) / 2 - vcm);
        I(outn) <+ gcm * ((V(outp) + V(outn)) / 2 - vcm);

        // multiplier across the output pair
        I(outp, mid) <+ V(outp, mid) / esr;
        I(mid, outn) <+ V(mid, outn) / plr + ddt(k * cb * V(mid, outn));
        I(mid, outn) <+ -ddt(k_ac * cb * V(lag));
        I(lag) <+ V(lag) - V(mid, outn) + ddt(V(lag)) / wc;
    end
endmodule
