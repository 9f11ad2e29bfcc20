`timescale 1ns/1ps

// Conversion control of grucap. START arms a conversion on its rising edge and releases both
// oscillators on its falling edge, which opens the direct window. A down-counter on OSC1 closes
// the window after M periods while an up-counter on OSC2 counts the OSC2 edges inside it, and a
// count below M swaps the loads for one more pass.
// There is no system clock: START, OSC1 and OSC2 each clock their own domain, a conversion is a
// ticket (go) that the START domain toggles and the ending domain hands back, and the close of a
// window crosses to OSC2 and back as a toggle handshake through synchronisers. A count past the
// range of the pass, or a domain that stops answering, ends the conversion with ERR.
module grucap_ctrl (
    input  logic       RST_N,
    input  logic       EN,
    input  logic       START,
    input  logic       MODE,
    input  logic       TEST_EN,
    input  logic       TEST_SWAP,
    input  logic       OSC1,
    input  logic       OSC2,
    output logic [9:0] N,
    output logic [6:0] M,
    output logic       SWAPPED,
    output logic       DONE,
    output logic       ERR,
    output logic       OSC1_EN,
    output logic       OSC2_EN,
    output logic       SWAP
);

    // OSC1 edges to wait for the acknowledge. It takes up to 2 OSC2 periods and 3 OSC1 edges,
    // which is 5 edges in the swapped pass, where OSC2 carries the smaller Cx, and 27 edges in the
    // direct pass with no sensor at all (Tx about Tref / 12).
    localparam logic [6:0] DIRECT_TIMEOUT  = 7'd31;
    localparam logic [6:0] SWAPPED_TIMEOUT = 7'd7;

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        WINDOW  = 3'd1,
        CLOSING = 3'd2,
        OPENING = 3'd3,
        STOPPED = 3'd4
    } state_t;

    // START domain
    logic armed, go, fine;

    // OSC1 domain: control, the OSC2 hold on the falling edge, then results
    state_t     state;
    logic [6:0] left;
    logic       close_req, ack_meta, ack_sync, started_meta, started_sync, swap_on;
    logic       hold2, opened;
    logic       fin1, ended1, err1, swapped;

    // OSC2 domain: control, then results
    logic       started2, swapped2, live, seen, ack;
    logic [4:0] idle;
    logic [8:0] count;
    logic       fin2, ended2, swap_due, short2;

    logic reset_n, finished, clear, start_swapped, reached_m, at_limit;
    logic [6:0] m_value;

    // With EN low the oscillators have no current and never trip, so EN acts as a reset.
    assign reset_n = RST_N & EN;

    // conversion ticket
    // Every toggle of go is answered by exactly one toggle of fin1 or fin2, and each edge changes
    // one of the three flops only, so finished has no glitch.
    assign finished = ~(go ^ fin1 ^ fin2);

    // Control flops of both oscillator domains are held cleared between conversions. The clear
    // is released on the falling edge of START, a whole oscillator ramp before the first edge.
    assign clear = ~reset_n | finished;

    assign m_value   = fine ? 7'd64 : 7'd16;
    assign reached_m = fine ? |count[8:6] : |count[8:4];

    // Range limits. The direct count stops at 4M + 4, a little above the 4M of the largest sensor,
    // and the swapped count at 3M + 1, above the 2M of the smallest sensor and below the 5M to 7M
    // of an open one. at_limit decodes the value one below, which is the first value with these
    // bits set because the count rises by one from 0 or 1.
    assign at_limit = swapped2 ? (fine ? count[7] & count[6] : count[5] & count[4])
                               : (fine ? count[8] : count[6]) & count[1] & count[0];

    // start
    // armed samples finished on the rising edge and is used on the falling one, so a START edge
    // next to DONE or to a reset release has the whole START pulse to settle. The enables stay
    // low from DONE until START falls, which gives every timing node its discharge.
    always_ff @(posedge START or negedge reset_n) begin
        if (!reset_n)
            armed <= 1'b0;
        else
            armed <= finished & ~TEST_EN;
    end

    always_ff @(negedge START or negedge reset_n) begin
        if (!reset_n) begin
            go   <= 1'b0;
            fine <= 1'b0;
        end else if (armed && !TEST_EN) begin
            go   <= ~go;
            fine <= MODE;
        end
    end

    // OSC1 control: window, decision, swap
    // fine is read without a synchroniser because it only changes while OSC1 is held off.
    // swap_due is set by OSC2 with the acknowledge and read only once the acknowledge has crossed.
    always_ff @(posedge OSC1 or posedge clear) begin
        if (clear) begin
            state        <= IDLE;
            left         <= '0;
            close_req    <= 1'b0;
            ack_meta     <= 1'b0;
            ack_sync     <= 1'b0;
            started_meta <= 1'b0;
            started_sync <= 1'b0;
            swap_on      <= 1'b0;
        end else if (!TEST_EN) begin
            ack_meta     <= ack;
            ack_sync     <= ack_meta;
            started_meta <= started2;
            started_sync <= started_meta;

            case (state)
                // the first edge after the release is already period 1 of the direct window
                IDLE: begin
                    left  <= m_value - 7'd1;
                    state <= WINDOW;
                end

                WINDOW: begin
                    if (left == 7'd1) begin
                        close_req <= ~close_req;
                        left      <= swapped ? SWAPPED_TIMEOUT : DIRECT_TIMEOUT;
                        state     <= CLOSING;
                    end else begin
                        left <= left - 7'd1;
                    end
                end

                // SWAP rises while this OSC1 pulse resets Cx, so Cref reaches the OSC1 node in
                // time to be reset too, and the next ramp is a clean Cref period
                CLOSING: begin
                    if (err1) begin
                        state <= STOPPED;
                    end else if (ack_sync == close_req) begin
                        if (!swapped && swap_due) begin
                            swap_on <= 1'b1;
                            state   <= OPENING;
                        end else begin
                            state <= STOPPED;
                        end
                    end else begin
                        left <= left - 7'd1;
                    end
                end

                // this edge opens the swapped window
                OPENING: begin
                    left  <= m_value;
                    state <= WINDOW;
                end

                default: ;
            endcase
        end
    end

    // OSC2 hold
    // OSC2 runs on Cx until the opening edge and is held in reset for exactly that OSC1 pulse,
    // so its ramp starts with the next OSC1 ramp and its edges fall at whole periods after the
    // opening. Both flops change on the falling edge only, while OSC1 is low, so hold2 & OSC1
    // cannot glitch. opened rises with the release, at least td away from any OSC2 edge, and is
    // the only signal that OSC2 samples to start the swapped count.
    always_ff @(negedge OSC1 or posedge clear) begin
        if (clear) begin
            hold2  <= 1'b0;
            opened <= 1'b0;
        end else if (!TEST_EN) begin
            hold2  <= state == OPENING;
            opened <= opened | hold2;
        end
    end

    // OSC1 results
    // err1 is raised one edge before the time-out hands the ticket back, so ERR settles a
    // period ahead of DONE.
    // An OSC2 that has not run at all by the close is taken as stopped at once. Its first edge
    // comes one Cref ramp after the release and has crossed by OSC1 edge M + 1 whenever
    // Tx > Tref / (M - 1), which an open sensor with its pad exceeds twice over.
    always_ff @(posedge OSC1 or negedge reset_n) begin
        if (!reset_n) begin
            fin1    <= 1'b0;
            ended1  <= 1'b0;
            err1    <= 1'b0;
            swapped <= 1'b0;
        end else if (!TEST_EN && !finished) begin
            if (state == IDLE) begin
                err1    <= 1'b0;
                swapped <= 1'b0;
            end else if (state == CLOSING) begin
                if (err1) begin
                    fin1   <= ~fin1;
                    ended1 <= 1'b1;
                end else if (ack_sync == close_req) begin
                    if (!swapped && swap_due) begin
                        swapped <= 1'b1;
                    end else begin
                        fin1   <= ~fin1;
                        ended1 <= 1'b1;
                    end
                end else if (left == 7'd1 || !started_sync) begin
                    // no acknowledge: OSC2 has stopped
                    err1 <= 1'b1;
                end
            end
        end
    end

    // OSC2 control
    // seen is the only flop that samples close_req. An edge is counted on the following edge,
    // once seen has had a whole OSC2 period to settle, and the count is final when ack toggles.
    // After the acknowledge, idle counts the edges that OSC1 takes to end the pass (3 of its
    // periods, at most 14 edges below the direct limit) or to open the swapped window (a few
    // edges of OSC2 on Cx, 17 with no sensor at all). 32 edges mean that OSC1 has stopped.
    always_ff @(posedge OSC2 or posedge clear) begin
        if (clear) begin
            started2 <= 1'b0;
            swapped2 <= 1'b0;
            live     <= 1'b0;
            seen     <= 1'b0;
            ack      <= 1'b0;
            idle     <= '0;
        end else if (!TEST_EN) begin
            seen <= close_req;

            if (!started2) begin
                started2 <= 1'b1;
                live     <= 1'b1;
            end else if (start_swapped) begin
                swapped2 <= 1'b1;
                live     <= 1'b1;
                idle     <= '0;
            end else if (live) begin
                if (seen != ack) begin
                    live <= 1'b0;
                    ack  <= seen;
                end
            end else begin
                idle <= idle + 5'd1;
            end
        end
    end

    assign start_swapped = opened & ~swapped2;

    // OSC2 results: up-counter and the flags of each acknowledge
    // swap_due and short2 are set with the acknowledge, so they are stable long before OSC1 acts
    // on them. When OSC2 ends a conversion itself, ended2 rises one edge before fin2 toggles, so
    // N and ERR settle a period ahead of DONE.
    always_ff @(posedge OSC2 or negedge reset_n) begin
        if (!reset_n) begin
            count    <= '0;
            fin2     <= 1'b0;
            ended2   <= 1'b0;
            swap_due <= 1'b0;
            short2   <= 1'b0;
        end else if (!TEST_EN && !finished) begin
            if (!started2) begin
                count    <= '0;
                ended2   <= 1'b0;
                swap_due <= 1'b0;
                short2   <= 1'b0;
            end else if (ended2) begin
                fin2 <= ~fin2;
            end else if (start_swapped) begin
                count <= 9'd1;
            end else if (live) begin
                if (seen == ack) begin
                    count <= count + 9'd1;
                    // out of range, or OSC1 stopped in the window
                    if (at_limit)
                        ended2 <= 1'b1;
                end else if (swapped2) begin
                    short2 <= ~reached_m;
                end else begin
                    swap_due <= ~reached_m;
                end
            end else if (&idle) begin
                // OSC1 stopped after the close or while OSC2 waited for the swapped window
                ended2 <= 1'b1;
            end
        end
    end

    // outputs
    // The flags of a domain that never ran in this conversion are left from an earlier one, and a
    // first edge that meets the end in the other domain can leave them undecided. Such a
    // conversion always ends in the other domain with an error flag of its own, so ERR is right,
    // and SWAPPED takes both domains' word for the swap. SWAPPED, ERR and N are not gated by DONE,
    // so they are settled when DONE rises and can be sampled on its edge.
    // reset_n gates DONE directly, ahead of the flops that it resets, so that a reset in the
    // middle of a conversion cannot pulse it.
    assign N       = {1'b0, count};
    assign M       = m_value;
    assign DONE    = reset_n & finished & (ended1 | ended2);
    assign ERR     = err1 | short2 | ended2;
    assign SWAPPED = swapped & swap_due;
    assign OSC1_EN = TEST_EN | ~clear;
    assign OSC2_EN = TEST_EN | ~(clear | (hold2 & OSC1));
    assign SWAP    = TEST_EN ? TEST_SWAP : swap_on;

endmodule
