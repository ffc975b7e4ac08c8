// Tidmul self-test sequencer.
//
// After reset and a 16-clock hold, the logic sinks the test current until OUTP is well below
// LVLA, then times the rising ramp from LVLA to LVLB and the falling ramp from LVLB back to LVLA
// into one 10-bit counter, so that a constant current at OUTP cancels. The sum, or a fault code,
// is then shifted out on SDO behind a start bit of 1, MSB first, one bit per clock. CMP_EN stops
// the comparator in the states that ignore CMP.
//
// Result codes
//   0 to 1019   Nup + Ndown
//   1020        a crossing that is waited for without counting did not come within 1023 clocks
//   1021        CMP already above LVLA at the arming point of the rising ramp
//   1022        CMP already below LVLB at the arming point of the falling ramp
//   1023        the sum reached 1020 (overflow)

`timescale 1ns / 1ps

module selftest (
    input  logic clk,
    input  logic rstn,
    input  logic tm,
    input  logic cmp,
    output logic inj_up,
    output logic inj_dn,
    output logic lvlsel,
    output logic sdo,
    output logic cmp_en
);

    localparam logic [9:0] CODE_TIMEOUT   = 10'd1020;
    localparam logic [9:0] CODE_UP_ARM    = 10'd1021;
    localparam logic [9:0] CODE_DOWN_ARM  = 10'd1022;
    localparam logic [9:0] CODE_OVERFLOW  = 10'd1023;
    localparam logic [9:0] SUM_LIMIT      = 10'd1020;

    localparam logic [9:0] HOLD_CLOCKS      = 10'd16;
    localparam logic [2:0] BELOW_CLOCKS     = 3'd4;
    localparam logic [9:0] OVERSHOOT_CLOCKS = 10'd128;
    localparam logic [9:0] WAIT_LIMIT       = 10'd1023;

    // A change of LVLSEL or of the current reaches the FSM through one comparator decision and
    // two synchroniser stages, so CMP is ignored for this many clocks after every such change.
    // The same wait covers the comparator's restart after an overshoot, when it was stopped. An ARM
    // state entered at edge k enables it from edge k+1, and the check at edge k+5 reads the
    // decision of edge k+2, as it would with the comparator never stopped.
    localparam logic [9:0] BLANK_CLOCKS = 10'd4;

    typedef enum logic [3:0] {
        HOLD,
        DRAIN,
        DRAIN_OVERSHOOT,
        UP_ARM,
        UP_WAIT,
        UP_COUNT,
        UP_OVERSHOOT,
        DOWN_ARM,
        DOWN_WAIT,
        DOWN_COUNT,
        SEND,
        FINISHED
    } state_t;

    // reset release synchroniser
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // input synchronisers
    logic tm_meta, tm_sync, cmp_meta, cmp_sync;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            tm_meta  <= 1'b0;
            tm_sync  <= 1'b0;
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            tm_meta  <= tm;
            tm_sync  <= tm_meta;
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // sequencer
    state_t     state;
    logic [9:0] timer;
    logic [9:0] count;
    logic [2:0] below;

    wire above    = cmp_sync;
    wire unblank  = timer >= BLANK_CLOCKS;
    wire timeout  = timer == WAIT_LIMIT;
    wire [9:0] count_next = count + 10'd1;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            state  <= HOLD;
            timer  <= '0;
            count  <= '0;
            below  <= '0;
            inj_up <= 1'b0;
            inj_dn <= 1'b0;
            lvlsel <= 1'b0;
            sdo    <= 1'b0;
        end else if (!tm_sync) begin
            state  <= HOLD;
            timer  <= '0;
            count  <= '0;
            below  <= '0;
            inj_up <= 1'b0;
            inj_dn <= 1'b0;
            lvlsel <= 1'b0;
            sdo    <= 1'b0;
        end else begin
            timer <= timer + 10'd1;

            case (state)
                HOLD: begin
                    if (timer == HOLD_CLOCKS - 10'd1) begin
                        state  <= DRAIN;
                        timer  <= '0;
                        below  <= '0;
                        inj_dn <= 1'b1;
                    end
                end

                // sink until CMP reads below LVLA for 4 clocks running
                DRAIN: begin
                    below <= above ? 3'd0 : below + 3'd1;
                    if (!above && below == BELOW_CLOCKS - 3'd1) begin
                        state <= DRAIN_OVERSHOOT;
                        timer <= '0;
                    end else if (timeout) begin
                        state  <= SEND;
                        timer  <= '0;
                        count  <= CODE_TIMEOUT;
                        inj_dn <= 1'b0;
                        sdo    <= 1'b1;
                    end
                end

                DRAIN_OVERSHOOT: begin
                    if (timer == OVERSHOOT_CLOCKS - 10'd1) begin
                        state  <= UP_ARM;
                        timer  <= '0;
                        inj_dn <= 1'b0;
                        inj_up <= 1'b1;
                    end
                end

                // the reversal step must leave OUTP below LVLA
                UP_ARM: begin
                    if (unblank) begin
                        timer <= '0;
                        if (above) begin
                            state  <= SEND;
                            count  <= CODE_UP_ARM;
                            inj_up <= 1'b0;
                            sdo    <= 1'b1;
                        end else begin
                            state <= UP_WAIT;
                        end
                    end
                end

                UP_WAIT: begin
                    if (above) begin
                        state  <= UP_COUNT;
                        timer  <= '0;
                        count  <= '0;
                        lvlsel <= 1'b1;
                    end else if (timeout) begin
                        state  <= SEND;
                        timer  <= '0;
                        count  <= CODE_TIMEOUT;
                        inj_up <= 1'b0;
                        sdo    <= 1'b1;
                    end
                end

                UP_COUNT: begin
                    count <= count_next;
                    if (count_next >= SUM_LIMIT) begin
                        state  <= SEND;
                        timer  <= '0;
                        count  <= CODE_OVERFLOW;
                        inj_up <= 1'b0;
                        lvlsel <= 1'b0;
                        sdo    <= 1'b1;
                    end else if (unblank && above) begin
                        state <= UP_OVERSHOOT;
                        timer <= '0;
                    end
                end

                UP_OVERSHOOT: begin
                    if (timer == OVERSHOOT_CLOCKS - 10'd1) begin
                        state  <= DOWN_ARM;
                        timer  <= '0;
                        inj_up <= 1'b0;
                        inj_dn <= 1'b1;
                    end
                end

                // the reversal step must leave OUTP above LVLB
                DOWN_ARM: begin
                    if (unblank) begin
                        timer <= '0;
                        if (!above) begin
                            state  <= SEND;
                            count  <= CODE_DOWN_ARM;
                            inj_dn <= 1'b0;
                            lvlsel <= 1'b0;
                            sdo    <= 1'b1;
                        end else begin
                            state <= DOWN_WAIT;
                        end
                    end
                end

                DOWN_WAIT: begin
                    if (!above) begin
                        state  <= DOWN_COUNT;
                        timer  <= '0;
                        lvlsel <= 1'b0;
                    end else if (timeout) begin
                        state  <= SEND;
                        timer  <= '0;
                        count  <= CODE_TIMEOUT;
                        inj_dn <= 1'b0;
                        lvlsel <= 1'b0;
                        sdo    <= 1'b1;
                    end
                end

                DOWN_COUNT: begin
                    count <= count_next;
                    if (count_next >= SUM_LIMIT) begin
                        state  <= SEND;
                        timer  <= '0;
                        count  <= CODE_OVERFLOW;
                        inj_dn <= 1'b0;
                        sdo    <= 1'b1;
                    end else if (unblank && !above) begin
                        state  <= SEND;
                        timer  <= '0;
                        inj_dn <= 1'b0;
                        sdo    <= 1'b1;
                    end
                end

                // start bit already on SDO, then ten bits MSB first
                SEND: begin
                    if (timer == 10'd10) begin
                        state <= FINISHED;
                        sdo   <= 1'b0;
                    end else begin
                        sdo   <= count[9];
                        count <= {count[8:0], 1'b0};
                    end
                end

                FINISHED: begin
                    timer <= timer;
                end

                default: begin
                    state  <= HOLD;
                    timer  <= '0;
                    inj_up <= 1'b0;
                    inj_dn <= 1'b0;
                    lvlsel <= 1'b0;
                    sdo    <= 1'b0;
                end
            endcase
        end
    end

    // comparator enable
    // The flop runs on the falling edge, so CMP_EN only changes while CLK is low and the comparator
    // never starts or stops an evaluation halfway. HOLD stays enabled because DRAIN counts CMP from
    // its first clock, and a comparator that had not yet decided would still show its reset level,
    // which reads as below.
    logic compare_state;

    always_comb begin
        case (state)
            HOLD, DRAIN, UP_ARM, UP_WAIT, UP_COUNT, DOWN_ARM, DOWN_WAIT, DOWN_COUNT:
                compare_state = 1'b1;
            default:
                compare_state = 1'b0;
        endcase
    end

    always_ff @(negedge clk or negedge reset_sync) begin
        if (!reset_sync)
            cmp_en <= 1'b0;
        else
            cmp_en <= tm_sync && compare_state;
    end

endmodule
