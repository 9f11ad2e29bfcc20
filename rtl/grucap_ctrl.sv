`timescale 1ns/1ps

// Conversion control of grucap. A START edge releases both oscillators together and opens the
// direct window, which a down-counter on OSC1 closes after M periods while an up-counter on OSC2
// counts the OSC2 edges inside it, and a count below M swaps the loads for one more pass.
// There is no system clock: START, OSC1 and OSC2 each clock their own domain, a conversion is a
// ticket (go) that the START domain toggles and the ending domain hands back, and the close of a
// window crosses to OSC2 and back as a toggle handshake through synchronisers. Whichever domain
// still runs ends a conversion with ERR when the other one stops answering.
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

    localparam logic [6:0] TIMEOUT = 7'd63;

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        WINDOW  = 3'd1,
        CLOSING = 3'd2,
        OPENING = 3'd3,
        STOPPED = 3'd4
    } state_t;

    // START domain
    logic go, fine;

    // OSC1 domain: control, the OSC2 hold on the falling edge, then results
    state_t     state;
    logic [6:0] left;
    logic       close_req, ack_meta, ack_sync, swap_on;
    logic       hold2, opened;
    logic       fin1, ended1, err1, swapped;

    // OSC2 domain: control, then results
    logic       started2, swapped2, live, seen, ack;
    logic [7:0] idle;
    logic [9:0] count;
    logic       fin2, ended2, swap_due;

    logic reset_n, finished, clear, start_swapped, saturated, reached_m;
    logic [6:0] m_value;

    // With EN low the oscillators have no current and never trip, so EN acts as a reset.
    assign reset_n = RST_N & EN;

    // conversion ticket
    // Every toggle of go is answered by exactly one toggle of fin1 or fin2, and each edge changes
    // one of the three flops only, so finished has no glitch.
    assign finished = ~(go ^ fin1 ^ fin2);

    // Control flops of both oscillator domains are held cleared between conversions. The clear
    // is released by START, a whole oscillator ramp before the first edge can come.
    assign clear = ~reset_n | finished;

    assign m_value   = fine ? 7'd64 : 7'd16;
    assign saturated = &count;
    assign reached_m = fine ? |count[9:6] : |count[9:4];

    // start
    always_ff @(posedge START or negedge reset_n) begin
        if (!reset_n) begin
            go   <= 1'b0;
            fine <= 1'b0;
        end else if (finished && !TEST_EN) begin
            go   <= ~go;
            fine <= MODE;
        end
    end

    // OSC1 control: window, decision, swap
    // fine and count are read without a synchroniser. fine only changes while OSC1 is held off,
    // and count is read only once the acknowledge has crossed.
    always_ff @(posedge OSC1 or posedge clear) begin
        if (clear) begin
            state     <= IDLE;
            left      <= '0;
            close_req <= 1'b0;
            ack_meta  <= 1'b0;
            ack_sync  <= 1'b0;
            swap_on   <= 1'b0;
        end else if (!TEST_EN) begin
            ack_meta <= ack;
            ack_sync <= ack_meta;

            case (state)
                // the first edge after START is already period 1 of the direct window
                IDLE: begin
                    left  <= m_value - 7'd1;
                    state <= WINDOW;
                end

                WINDOW: begin
                    if (left == 7'd1) begin
                        close_req <= ~close_req;
                        left      <= TIMEOUT;
                        state     <= CLOSING;
                    end else begin
                        left <= left - 7'd1;
                    end
                end

                // SWAP rises while this OSC1 pulse resets Cx, so Cref reaches the OSC1 node in
                // time to be reset too, and the next ramp is a clean Cref period
                CLOSING: begin
                    if (ack_sync == close_req) begin
                        if (!swapped && !reached_m) begin
                            swap_on <= 1'b1;
                            state   <= OPENING;
                        end else begin
                            state <= STOPPED;
                        end
                    end else if (left == 7'd0) begin
                        state <= STOPPED;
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
            end

            if (state == CLOSING) begin
                if (ack_sync == close_req) begin
                    // a saturated count has been ended by OSC2 already, as it never acknowledges
                    if (swapped || reached_m) begin
                        fin1   <= ~fin1;
                        ended1 <= 1'b1;
                        err1   <= swapped & ~reached_m;
                    end else begin
                        swapped <= 1'b1;
                    end
                end else if (left == 7'd0) begin
                    // no acknowledge: OSC2 has stopped
                    fin1   <= ~fin1;
                    ended1 <= 1'b1;
                    err1   <= 1'b1;
                end
            end
        end
    end

    // OSC2 control
    // seen is the only flop that samples close_req. An edge is counted on the following edge,
    // once seen has had a whole OSC2 period to settle, and the count is final when ack toggles.
    // After the acknowledge, idle counts the edges that OSC1 takes to end the pass, under 3 of its
    // periods and so below 192 edges for any count short of saturation, or to open the swapped
    // window, a few edges of OSC2 on Cx. 256 edges mean that OSC1 has stopped.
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
                idle <= idle + 8'd1;
            end
        end
    end

    assign start_swapped = opened & ~swapped2;

    // OSC2 results: up-counter
    // swap_due repeats the pass decision of OSC1 at the acknowledge, so it is valid whenever OSC2
    // has run in this conversion, and SWAPPED needs it when OSC1 never did.
    always_ff @(posedge OSC2 or negedge reset_n) begin
        if (!reset_n) begin
            count    <= '0;
            fin2     <= 1'b0;
            ended2   <= 1'b0;
            swap_due <= 1'b0;
        end else if (!TEST_EN && !finished) begin
            if (!started2) begin
                count    <= '0;
                ended2   <= 1'b0;
                swap_due <= 1'b0;
            end else if (start_swapped) begin
                count <= 10'd1;
            end else if (live) begin
                if (seen == ack) begin
                    if (!saturated)
                        count <= count + 10'd1;
                    // OSC1 has stopped (a short in the direct state, a dead reference in the
                    // swapped one) or is too slow to matter, so OSC2 ends the pass itself
                    if (count == 10'd1022) begin
                        fin2   <= ~fin2;
                        ended2 <= 1'b1;
                    end
                end else if (!swapped2) begin
                    swap_due <= ~reached_m;
                end
            end else if (&idle) begin
                // OSC1 stopped after the close or while OSC2 waited for the swapped window
                fin2   <= ~fin2;
                ended2 <= 1'b1;
            end
        end
    end

    // outputs
    // Results of a domain that never ran in this conversion are left from an earlier one. Only a
    // conversion that OSC2 ended (ended2) can carry stale OSC1 flags, and only one that OSC1 ended
    // by its time-out stale OSC2 flags, so SWAPPED takes both domains' word for the swap.
    // Every input of these gates is stable or moves the same way when DONE rises, so none glitches.
    // reset_n and clear gate DONE and the enables directly, ahead of the flops that they reset,
    // so that a reset in the middle of a conversion cannot pulse them.
    assign N       = count;
    assign M       = m_value;
    assign DONE    = reset_n & finished & (ended1 | ended2);
    assign ERR     = DONE & (ended2 | err1 | saturated);
    assign SWAPPED = DONE & swapped & swap_due;
    assign OSC1_EN = TEST_EN | ~clear;
    assign OSC2_EN = TEST_EN | ~(clear | (hold2 & OSC1));
    assign SWAP    = TEST_EN ? TEST_SWAP : swap_on;

endmodule
