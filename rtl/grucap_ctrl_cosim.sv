`timescale 1ns/1ps

// grucap_ctrl with one input and one output vector for ngspice d_cosim
// in:  7 EN, 6 OSC2, 5 OSC1, 4 TEST_SWAP, 3 TEST_EN, 2 MODE, 1 START, 0 RST_N
// out: 22 SWAP, 21 OSC2_EN, 20 OSC1_EN, 19 ERR, 18 DONE, 17 SWAPPED, 16:10 M, 9:0 N
module grucap_ctrl_cosim (
    input  logic [7:0]  in,
    output logic [22:0] out
);

    grucap_ctrl ctrl (
        .RST_N    (in[0]),
        .EN       (in[7]),
        .START    (in[1]),
        .MODE     (in[2]),
        .TEST_EN  (in[3]),
        .TEST_SWAP(in[4]),
        .OSC1     (in[5]),
        .OSC2     (in[6]),
        .N        (out[9:0]),
        .M        (out[16:10]),
        .SWAPPED  (out[17]),
        .DONE     (out[18]),
        .ERR      (out[19]),
        .OSC1_EN  (out[20]),
        .OSC2_EN  (out[21]),
        .SWAP     (out[22])
    );

    // A line for the bench's log at each rising OSC1 edge, flushed at once, so that a run
    // shows how far it has come while ngspice writes to a file. ngspice's batch mode shows
    // no simulated time of its own.
    int unsigned osc1_edges = 0;
    always @(posedge in[5]) begin
        osc1_edges <= osc1_edges + 1;
        $display("OSC1 edge %0d at %.3f us", osc1_edges + 1, $realtime / 1000.0);
        $fflush();
    end

endmodule
