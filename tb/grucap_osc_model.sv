`timescale 1ns/1ps

// Relaxation oscillator as the logic sees it
// Enable low holds the timing node at 0 V. The ramp starts when the enable rises and again when
// each reset pulse ends, so the rising edges come at R, R + T, R + 2T ... with R = T - reset_pulse.
// The load, and so the period, is taken when the ramp starts.
module grucap_osc_model (
    input  logic enable,
    input  logic swap,
    output logic out
);

    real period_direct = 15000.0;
    real period_swapped = 15000.0;
    real reset_pulse = 400.0;

    // An enable low shorter than this leaves the timing node charged, and the interrupted ramp
    // then goes on from where it stopped. At 0 every enable low discharges the node.
    real discharge_time = 0.0;

    realtime ramp_end = 0.0;
    realtime low_since = 0.0;
    real     ramp_left = 0.0;
    real     ramp = 0.0;
    bit      ramping = 1'b0;

    function automatic real period_now();
        return swap ? period_swapped : period_direct;
    endfunction

    initial out = 1'b0;

    // enable low also cuts a reset pulse short
    always @(negedge enable) begin
        disable running;
        ramp_left = ramping ? ramp_end - $realtime : 0.0;
        ramping = 1'b0;
        low_since = $realtime;
        out = 1'b0;
    end

    always begin
        wait (enable === 1'b1);
        if (!(ramp_left > 0.0 && $realtime - low_since < discharge_time))
            ramp_left = 0.0;
        begin : running
            forever begin
                // A period of 0 is an oscillator that never trips. The block ends itself when
                // the enable falls, in case it wakes before the disable above.
                if (period_now() <= 0.0) begin
                    wait (enable !== 1'b1);
                    disable running;
                end
                ramp = ramp_left > 0.0 ? ramp_left : period_now() - reset_pulse;
                ramp_left = 0.0;
                ramp_end = $realtime + ramp;
                ramping = 1'b1;
                #(ramp) begin
                    ramping = 1'b0;
                    out = 1'b1;
                end
                #(reset_pulse) out = 1'b0;
            end
        end
        wait (enable !== 1'b1);
    end

endmodule
