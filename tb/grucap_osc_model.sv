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

    function automatic real period_now();
        return swap ? period_swapped : period_direct;
    endfunction

    initial out = 1'b0;

    // enable low also cuts a reset pulse short
    always @(negedge enable) begin
        disable running;
        out = 1'b0;
    end

    always begin
        wait (enable === 1'b1);
        begin : running
            forever begin
                // A period of 0 is an oscillator that never trips. The block ends itself when
                // the enable falls, in case it wakes before the disable above.
                if (period_now() <= 0.0) begin
                    wait (enable !== 1'b1);
                    disable running;
                end
                #(period_now() - reset_pulse) out = 1'b1;
                #(reset_pulse) out = 1'b0;
            end
        end
        wait (enable !== 1'b1);
    end

endmodule
