// Self-checking testbench of the self-test logic around a behavioural model of the multiplied node.

`timescale 1ns / 1ps

module selftest_tb;

    localparam real PERIOD_NS = 500.0;
    localparam real LEVEL_A   = 0.40;
    localparam real LEVEL_B   = 0.50;
    localparam real ITEST     = 200e-9;

    // model settings, changed by each test
    real ceq;          // F
    real i_up;         // A sourced into OUTP while inj_up is high
    real i_dn;         // A sunk from OUTP while inj_dn is high
    real i_const;      // A constant current into OUTP (leakage, idle mismatch)
    real r_series;     // ohm between the current and the capacitor (ESR, clamp, LVLA source)
    real offset;       // V comparator offset
    real v_cap;        // V charge on Ceq
    int  cmp_stuck;    // -1 normal, 0 or 1 stuck

    logic clk = 1'b0;
    logic clk_run = 1'b0;
    logic rstn = 1'bx;
    logic tm = 1'b0;
    logic cmp;
    wire  inj_up, inj_dn, lvlsel, sdo, cmp_en;

    selftest dut (
        .clk(clk), .rstn(rstn), .tm(tm), .cmp(cmp),
        .inj_up(inj_up), .inj_dn(inj_dn), .lvlsel(lvlsel), .sdo(sdo), .cmp_en(cmp_en)
    );

    // The same logic on a comparator whose clock is never gated must give the same outputs at
    // every clock, so the gating may drop only decisions that the FSM ignores.
    logic cmp_free;
    wire  inj_up_free, inj_dn_free, lvlsel_free, sdo_free, cmp_en_free;

    selftest free_running (
        .clk(clk), .rstn(rstn), .tm(tm), .cmp(cmp_free),
        .inj_up(inj_up_free), .inj_dn(inj_dn_free), .lvlsel(lvlsel_free), .sdo(sdo_free),
        .cmp_en(cmp_en_free)
    );

    int failures = 0;
    int reset_unknown_outputs = 0;
    int frame_count = 0;

    // $isunknown on these nets kept returning 1 after the first run in Icarus 13, so x and z are
    // caught with a reduction XOR instead
    function automatic logic unknown(input logic value);
        return (^value) === 1'bx;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
    endtask

    always #(PERIOD_NS / 2) clk = clk_run ? ~clk : 1'b0;

    // node model and comparator
    // Everything runs at the rising edge in the active region, so the logic's outputs read here are
    // the ones that held over the last period, and the comparator sees the old LVLSEL as the
    // real one would. The decision reaches CMP 40 ns later. As on the chip, the comparator only
    // decides on rising edges with cmp_en high and otherwise holds its last decision.
    real t_last = 0.0;
    real i_injected;
    real v_out;
    int  edge_index = 0;

    function automatic real injected_current();
        return (inj_up === 1'b1 ? i_up : 0.0) - (inj_dn === 1'b1 ? i_dn : 0.0);
    endfunction

    function automatic logic decide(input real level);
        return v_out > level + offset;
    endfunction

    // reference count from the model's own samples
    // A crossing is the first rising edge whose sample is on the far side with the ramp's current
    // flowing, so a correct logic matches it exactly.
    typedef enum { REF_IDLE, REF_UP, REF_UP_COUNT, REF_UP_DONE, REF_DOWN, REF_DOWN_COUNT, REF_DONE } ref_phase_t;
    ref_phase_t ref_phase;
    int ref_start, ref_up, ref_down;
    logic seen_drain;
    logic decision;
    logic decision_free;

    always @(posedge clk) begin
        i_injected = injected_current();
        v_cap = v_cap + (i_injected + i_const) * ($realtime - t_last) * 1e-9 / ceq;
        t_last = $realtime;
        v_out = v_cap + r_series * i_injected;
        edge_index++;

        decision = decide(lvlsel === 1'b1 ? LEVEL_B : LEVEL_A);
        decision_free = decide(lvlsel_free === 1'b1 ? LEVEL_B : LEVEL_A);
        if (cmp_stuck >= 0) begin
            decision = cmp_stuck[0];
            decision_free = cmp_stuck[0];
        end
        if (cmp_en === 1'b1)
            cmp <= #40 decision;
        cmp_free <= #40 decision_free;

        case (ref_phase)
            REF_IDLE:
                if (seen_drain && i_injected > 0.0) ref_phase = REF_UP;
            REF_UP:
                if (decide(LEVEL_A)) begin ref_start = edge_index; ref_phase = REF_UP_COUNT; end
            REF_UP_COUNT:
                if (decide(LEVEL_B)) begin ref_up = edge_index - ref_start; ref_phase = REF_UP_DONE; end
            REF_UP_DONE:
                if (i_injected < 0.0) ref_phase = REF_DOWN;
            REF_DOWN:
                if (!decide(LEVEL_B)) begin ref_start = edge_index; ref_phase = REF_DOWN_COUNT; end
            REF_DOWN_COUNT:
                if (!decide(LEVEL_A)) begin ref_down = edge_index - ref_start; ref_phase = REF_DONE; end
            default: ;
        endcase
        if (i_injected < 0.0) seen_drain = 1'b1;
    end

    // comparator enable checks
    // At a rising edge cmp_en still holds what the last falling edge registered from the state
    // and tm_sync that the edge before set, and both are read here before this edge updates them.
    function automatic logic compare_state(input string state);
        return state == "HOLD" || state == "DRAIN" || state == "UP_ARM" || state == "UP_WAIT"
            || state == "UP_COUNT" || state == "DOWN_ARM" || state == "DOWN_WAIT"
            || state == "DOWN_COUNT";
    endfunction

    always @(posedge clk) begin
        if (dut.reset_sync !== 1'b1 || dut.tm_sync !== 1'b1) begin
            if (cmp_en !== 1'b0)
                fail("cmp_en not low in reset or with TM low");
        end else if (cmp_en !== compare_state(dut.state.name())) begin
            fail($sformatf("cmp_en %b in %s", cmp_en, dut.state.name()));
        end

        if ({inj_up, inj_dn, lvlsel, sdo} !== {inj_up_free, inj_dn_free, lvlsel_free, sdo_free})
            fail("outputs differ from the logic on a free-running comparator");
    end

    // Outside reset cmp_en may change only on a falling edge of CLK, so that the comparator never
    // starts or stops an evaluation halfway.
    realtime last_fall = -1.0;

    always @(negedge clk) last_fall = $realtime;

    always @(cmp_en) begin
        if (rstn === 1'b1 && !(clk === 1'b0 && $realtime == last_fall))
            fail("cmp_en changed away from a falling edge of CLK");
    end

    // output checks on every falling edge
    int  frame_bits;
    int  frame_value;
    logic frame_open;
    int  frame_result;

    always @(negedge clk) begin
        if (rstn === 1'b1 && tm === 1'b1) begin
            if (inj_up === 1'b1 && inj_dn === 1'b1)
                fail("inj_up and inj_dn both high");
            if (unknown(inj_up) || unknown(inj_dn) || unknown(lvlsel) || unknown(sdo) || unknown(cmp_en))
                fail("unknown output while running");
        end

        // SDO receiver
        if (frame_open) begin
            frame_value = (frame_value << 1) | (sdo === 1'b1);
            frame_bits++;
            if (inj_up === 1'b1 || inj_dn === 1'b1)
                fail("current steered while SDO sends");
            if (frame_bits == 10) begin
                frame_open = 1'b0;
                frame_result = frame_value;
                frame_count++;
            end
        end else if (sdo === 1'b1) begin
            if (frame_count != 0)
                fail("SDO high outside its frame");
            frame_open = 1'b1;
            frame_bits = 0;
            frame_value = 0;
        end
    end

    // test helpers
    task automatic setup_model(input real c, input real v0);
        ceq = c;
        v_cap = v0;
        i_up = ITEST;
        i_dn = ITEST;
        i_const = 0.0;
        r_series = 10e3;
        offset = 3e-3;
        cmp_stuck = -1;
    endtask

    task automatic start_run();
        tm = 1'b0;
        rstn = 1'b0;
        ref_phase = REF_IDLE;
        seen_drain = 1'b0;
        ref_up = -1;
        ref_down = -1;
        frame_open = 1'b0;
        frame_count = 0;
        frame_result = -1;
        repeat (3) @(posedge clk);
        #100;
        tm = 1'b1;
        repeat (2) @(posedge clk);
        #130;
        rstn = 1'b1;
    endtask

    task automatic wait_frame(output int result);
        int clocks = 0;
        while (frame_count == 0 && clocks < 4000) begin
            @(posedge clk);
            clocks++;
        end
        // stay a while to catch anything sent after the frame
        repeat (40) @(posedge clk);
        if (frame_count == 0) begin
            fail("no SDO frame");
            result = -1;
        end else begin
            result = frame_result;
        end
        if (inj_up !== 1'b0 || inj_dn !== 1'b0 || sdo !== 1'b0 || lvlsel !== 1'b0 || cmp_en !== 1'b0)
            fail("outputs not idle after the frame");
    endtask

    // known-answer run: exact against the model's own count, close to the ideal ramp
    task automatic check_sum(input string name, input real c, input real v0, input real i_leak,
                             input real r = 10e3);
        int result;
        real ideal;
        setup_model(c, v0);
        i_const = i_leak;
        r_series = r;
        start_run();
        wait_frame(result);
        ideal = 2.0 * (LEVEL_B - LEVEL_A) * c / (ITEST * PERIOD_NS * 1e-9);
        $display("%s: sum %0d, reference %0d + %0d, ideal %0.1f", name, result, ref_up, ref_down, ideal);
        if (ref_up < 0 || ref_down < 0)
            fail({name, ": the model saw no complete pair of ramps"});
        else if (result != ref_up + ref_down)
            fail($sformatf("%s: sum %0d differs from the counted ramps %0d", name, result, ref_up + ref_down));
        if (result < ideal - 2.0 || result > ideal + 2.0)
            fail($sformatf("%s: sum %0d is off the ideal %0.1f", name, result, ideal));
    endtask

    task automatic check_code(input string name, input int expected);
        int result;
        start_run();
        wait_frame(result);
        $display("%s: code %0d", name, result);
        if (result != expected)
            fail($sformatf("%s: code %0d, expected %0d", name, result, expected));
    endtask

    // reset test
    // Inputs are left unknown, and the reset is first asserted with the clock stopped, so every
    // output must come from the asynchronous reset alone.
    task automatic reset_test();
        logic [4:0] seen_unknown = '0;
        tm = 1'bx;
        cmp = 1'bx;
        #100;
        rstn = 1'b0;
        #400;
        seen_unknown |= {unknown(inj_up), unknown(inj_dn), unknown(lvlsel), unknown(sdo), unknown(cmp_en)};

        clk_run = 1'b1;
        for (int i = 0; i < 40; i++) begin
            @(negedge clk);
            seen_unknown |= {unknown(inj_up), unknown(inj_dn), unknown(lvlsel), unknown(sdo), unknown(cmp_en)};
        end
        if ({inj_up, inj_dn, lvlsel, sdo, cmp_en} !== 5'b00000)
            fail("outputs not at their reset levels");

        // released with TM high, the logic must still idle for its 16 clocks
        tm = 1'b1;
        cmp = 1'b1;
        rstn = 1'b1;
        for (int i = 0; i < 18; i++) begin
            @(negedge clk);
            seen_unknown |= {unknown(inj_up), unknown(inj_dn), unknown(lvlsel), unknown(sdo), unknown(cmp_en)};
            if ({inj_up, inj_dn, lvlsel, sdo} !== 4'b0000)
                fail("logic left its hold early");
        end
        reset_unknown_outputs = $countones(seen_unknown);
        rstn = 1'b0;
        tm = 1'b0;
    endtask

    initial begin
        cmp = 1'bx;
        ceq = 200e-12;
        v_cap = 0.45;
        i_up = 0.0;
        i_dn = 0.0;
        i_const = 0.0;
        r_series = 0.0;
        offset = 0.0;
        cmp_stuck = -1;
        ref_phase = REF_IDLE;
        frame_open = 1'b0;

        reset_test();

        check_sum("200 pF", 200e-12, 0.45, 0.0);
        check_sum("160 pF", 160e-12, 0.45, 0.0);
        check_sum("240 pF", 240e-12, 0.45, 0.0);
        check_sum("200 pF, +3 nA at OUTP", 200e-12, 0.45, 3e-9);
        check_sum("200 pF, -3 nA at OUTP", 200e-12, 0.45, -3e-9);
        check_sum("200 pF, start below LVLA", 200e-12, 0.30, 0.0);
        check_sum("200 pF, start at 0.7 V", 200e-12, 0.70, 0.0);

        // A 40 mV reversal step needs the 128 clocks of overshoot, since 64 would leave only
        // 32 mV of ramp before arming.
        check_sum("200 pF, 100 kohm series", 200e-12, 0.45, 0.0, 100e3);
        check_sum("160 pF, 75 kohm series", 160e-12, 0.45, 0.0, 75e3);

        // unequal ramps must still sum to the two-ramp answer
        begin
            int result;
            setup_model(200e-12, 0.45);
            i_up = 190e-9;
            i_dn = 210e-9;
            start_run();
            wait_frame(result);
            if (result != ref_up + ref_down || ref_up <= ref_down)
                fail($sformatf("unequal ramps: sum %0d, reference %0d + %0d", result, ref_up, ref_down));
        end

        // fault codes
        setup_model(200e-12, 0.45);
        r_series = 250e3;
        check_code("CMP already high at the rising reversal", 1021);

        setup_model(200e-12, 0.45);
        i_const = -150e-9;
        r_series = 50e3;
        check_code("CMP already low at the falling reversal", 1022);

        setup_model(200e-12, 0.45);
        cmp_stuck = 1;
        check_code("CMP stuck high", 1020);

        setup_model(200e-12, 0.45);
        i_up = 0.0;
        check_code("no source current", 1020);

        setup_model(200e-12, 0.45);
        fork
            check_code("no sink current after the rising ramp", 1020);
            begin
                @(posedge inj_up);
                i_dn = 0.0;
            end
        join

        setup_model(700e-12, 0.45);
        check_code("sum overflow", 1023);

        setup_model(200e-12, 0.45);
        cmp_stuck = 0;
        check_code("CMP stuck low", 1020);

        // TM dropped in the middle: outputs off, then a clean run
        setup_model(200e-12, 0.45);
        start_run();
        repeat (200) @(posedge clk);
        tm = 1'b0;
        repeat (4) @(negedge clk);
        if ({inj_up, inj_dn, lvlsel, sdo, cmp_en} !== 5'b00000)
            fail("outputs still driven after TM fell");
        check_sum("200 pF after an aborted run", 200e-12, 0.45, 0.0);

        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        $display("bench complete");
        $finish;
    end

    initial begin
        #50ms;
        $display("FAIL: bench timed out");
        $display("bench timed out");
        $finish;
    end

endmodule
