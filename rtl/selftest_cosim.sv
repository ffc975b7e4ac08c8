// ngspice d_cosim wrapper of the self-test logic: one input and one output vector.

`timescale 1ns / 1ps

module selftest_cosim (
    input  logic [3:0] inputs,   // {cmp, tm, rstn, clk}
    output logic [4:0] outputs   // {cmp_en, sdo, lvlsel, inj_dn, inj_up}
);

    selftest core (
        .clk   (inputs[0]),
        .rstn  (inputs[1]),
        .tm    (inputs[2]),
        .cmp   (inputs[3]),
        .inj_up(outputs[0]),
        .inj_dn(outputs[1]),
        .lvlsel(outputs[2]),
        .sdo   (outputs[3]),
        .cmp_en(outputs[4])
    );

endmodule
