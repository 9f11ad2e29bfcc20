`timescale 1ns/1ps

// One fast conversion at 4.7 pF for the power activity of grucap_ctrl, dumped from START to DONE
module grucap_power_tb;

    logic       rst_n, en, start;
    logic       osc1, osc2;
    logic [9:0] n;
    logic [6:0] m;
    logic       swapped, done, err, osc1_en, osc2_en, swap;
    string      dump;

    grucap_ctrl dut (
        .RST_N    (rst_n),
        .EN       (en),
        .START    (start),
        .MODE     (1'b0),
        .TEST_EN  (1'b0),
        .TEST_SWAP(1'b0),
        .OSC1     (osc1),
        .OSC2     (osc2),
        .N        (n),
        .M        (m),
        .SWAPPED  (swapped),
        .DONE     (done),
        .ERR      (err),
        .OSC1_EN  (osc1_en),
        .OSC2_EN  (osc2_en),
        .SWAP     (swap)
    );

    grucap_osc_model osc1_model (.enable(osc1_en & en), .swap(swap), .out(osc1));
    grucap_osc_model osc2_model (.enable(osc2_en & en), .swap(swap), .out(osc2));

    // OSC1 on Cx and OSC2 on Cref at the periods of the extracted core at typ
    initial begin
        osc1_model.period_direct = 25_000.0;
        osc2_model.period_direct = 11_000.0;
        osc1_model.period_swapped = 11_000.0;
        osc2_model.period_swapped = 25_000.0;
    end

    initial begin
        if (!$value$plusargs("dump=%s", dump)) begin
            $display("power bench: no +dump=FILE");
            $finish;
        end
        rst_n = 1'b0;
        en = 1'b1;
        start = 1'b0;
        #100;
        rst_n = 1'b1;
        #1000;

        $dumpfile(dump);
        $dumpvars(0, dut);
        start = 1'b1;
        #1000;
        start = 1'b0;

        // a fast conversion at 4.7 pF ends after 19 OSC1 periods, so 1 ms is ample
        fork
            wait (done === 1'b1);
            #(1_000_000);
        join_any
        disable fork;
        $dumpoff;
        if (done !== 1'b1)
            $display("power bench: no DONE within 1 ms");
        else
            $display("power bench: N %0d M %0d SWAPPED %b ERR %b at %0.1f us", n, m, swapped, err, $realtime / 1000.0);
        $finish;
    end

endmodule
