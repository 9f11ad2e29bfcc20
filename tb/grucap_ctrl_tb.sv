`timescale 1ns/1ps

// Self-checking testbench of grucap_ctrl against the reference model
module grucap_ctrl_tb;

    import grucap_ref::*;

    logic       rst_n, en, start, mode, test_en, test_swap;
    logic       osc1, osc2;
    logic [9:0] n;
    logic [6:0] m;
    logic       swapped, done, err, osc1_en, osc2_en, swap;

    grucap_ctrl dut (
        .RST_N    (rst_n),
        .EN       (en),
        .START    (start),
        .MODE     (mode),
        .TEST_EN  (test_en),
        .TEST_SWAP(test_swap),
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

    // OSC1 carries Cx in the direct state, OSC2 carries Cref. Neither runs without bias (EN).
    grucap_osc_model osc1_model (.enable(osc1_en & en), .swap(swap), .out(osc1));
    grucap_osc_model osc2_model (.enable(osc2_en & en), .swap(swap), .out(osc2));

    wire [22:0] outputs = {swap, osc2_en, osc1_en, err, done, swapped, m, n};

    int    passed = 0;
    int    failed = 0;
    int    unknown_outputs = 0;
    int    case_misses = 0;
    bit    monitoring = 1'b0;
    string misses[$];

    longint  reset_pulse = 400_000;
    longint  shortest_period = 0;
    realtime t_start, t_fall, t_done, t_osc1_rise, t_osc1_fall, t_hold, t_result, t_swapped;
    int      sequence_errors = 0;
    int      holds = 0;
    int      enable_rises = 0;
    int      oscillator_edges = 0;

    // watch for unknown outputs once reset has been applied
    always @(outputs)
        if (monitoring && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("unknown output at %0t ns: %b", $time, outputs);
        end

    always @(posedge osc1) t_osc1_rise = $realtime;
    always @(negedge osc1) t_osc1_fall = $realtime;
    always @(posedge done) t_done = $realtime;
    always @(n or swapped or err) t_result = $realtime;
    always @(posedge swapped) t_swapped = $realtime;
    always @(posedge osc1_en or posedge osc2_en) enable_rises++;
    always @(posedge osc1 or posedge osc2) oscillator_edges++;

    // swap sequence: SWAP rises on an OSC1 edge, so that this pulse resets Cx, and OSC2 is held
    // for exactly the OSC1 pulse that opens the swapped window, once per conversion
    always @(posedge swap)
        if (!test_en && (osc1 !== 1'b1 || $realtime != t_osc1_rise)) begin
            sequence_errors++;
            $display("swap sequence: SWAP rose at %0.3f ns, last OSC1 edge %0.3f ns", $realtime, t_osc1_rise);
        end

    // SWAP and both enables fall together at DONE and on a reset, so their falls are judged
    // 1 ps later, once OSC1_EN has settled.
    always @(negedge swap) begin
        #0.001;
        if (!test_en && osc1_en === 1'b1) begin
            sequence_errors++;
            $display("swap sequence: SWAP fell at %0.3f ns in a conversion", $realtime - 0.001);
        end
    end

    always @(negedge osc2_en) begin
        t_hold = $realtime;
        #0.001;
        if (!test_en && osc1_en === 1'b1) begin
            holds++;
            if (swap !== 1'b1 || t_hold != t_osc1_rise || holds > 1) begin
                sequence_errors++;
                $display("swap sequence: OSC2 hold %0d at %0.3f ns with SWAP %b, last OSC1 edge %0.3f ns",
                         holds, t_hold, swap, t_osc1_rise);
            end
        end
    end

    always @(posedge osc2_en)
        if (!test_en && swap === 1'b1 && ($realtime != t_osc1_fall || t_hold != t_osc1_rise)) begin
            sequence_errors++;
            $display("swap sequence: OSC2 held from %0.3f to %0.3f ns, OSC1 pulse from %0.3f to %0.3f ns",
                     t_hold, $realtime, t_osc1_rise, t_osc1_fall);
        end

    // case bookkeeping
    task automatic miss(input string what);
        case_misses++;
        $display("    %s", what);
    endtask

    task automatic close_case(input string name);
        if (case_misses == 0) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            misses.push_back(name);
            $display("MISS %s", name);
        end
        case_misses = 0;
    endtask

    task automatic watch_sequence();
        sequence_errors = 0;
        holds = 0;
    endtask

    task automatic check_sequence();
        if (sequence_errors != 0)
            miss("swap sequence broken");
    endtask

    task automatic check_known(input string where);
        if ($isunknown(outputs)) begin
            for (int i = 0; i < 23; i++)
                if ($isunknown(outputs[i]))
                    unknown_outputs++;
            miss($sformatf("unknown output %s: %b", where, outputs));
        end
    endtask

    // stimulus
    // START at its least width of 1 us. A conversion starts when START falls.
    task automatic pulse_start();
        start = 1'b1;
        #1000;
        start = 1'b0;
        t_fall = $realtime;
        #1;
    endtask

    function automatic longint shortest(input longint a, input longint b);
        if (a <= 0)
            return b;
        if (b <= 0)
            return a;
        return a < b ? a : b;
    endfunction

    task automatic set_periods(input longint p1x, input longint p2r, input longint p1r, input longint p2x);
        osc1_model.period_direct  = p1x / 1000.0;
        osc1_model.period_swapped = p1r / 1000.0;
        osc2_model.period_direct  = p2r / 1000.0;
        osc2_model.period_swapped = p2x / 1000.0;
        shortest_period = shortest(shortest(p1x, p2r), shortest(p1r, p2x));
    endtask

    // reset pulse (td) of both oscillators, in ps
    task automatic set_reset_pulse(input longint td);
        wait_idle();
        reset_pulse = td;
        osc1_model.reset_pulse = td / 1000.0;
        osc2_model.reset_pulse = td / 1000.0;
    endtask

    // Waits in steps of 1 us, so no edge of the run is moved.
    task automatic wait_done(input real limit_us, output bit seen);
        for (int i = 0; i < int'(limit_us) && done !== 1'b1; i++)
            #1000;
        seen = done === 1'b1;
    endtask

    // RST_N is the only way out of a hung conversion, and the following cases need the logic idle
    task automatic recover();
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        #100;
    endtask

    // OSC1_EN is low exactly when no conversion runs
    task automatic wait_idle();
        for (int i = 0; i < 200_000 && osc1_en !== 1'b0; i++)
            #1000;
        #1000;
    endtask

    task automatic check_result(input result_t expected, input int m_expected);
        if (done !== 1'b1)
            miss("DONE is low");
        if (expected.n >= 0 && n !== expected.n)
            miss($sformatf("N %0d, expected %0d", n, expected.n));
        if (expected.n == -1 && !(n < m_expected))
            miss($sformatf("N %0d, expected below M", n));
        if (m !== m_expected)
            miss($sformatf("M %0d, expected %0d", m, m_expected));
        if (swapped !== expected.swapped)
            miss($sformatf("SWAPPED %b, expected %b", swapped, expected.swapped));
        if (err !== expected.err)
            miss($sformatf("ERR %b, expected %b", err, expected.err));
        if (osc1_en !== 1'b0 || osc2_en !== 1'b0)
            miss($sformatf("enables %b %b after DONE", osc1_en, osc2_en));
        if (swap !== 1'b0)
            miss("SWAP high after DONE");
        // N, SWAPPED and ERR are read on the DONE edge, so they must have settled an oscillator
        // period before it
        if (done === 1'b1 && t_done - t_result < shortest_period / 1000.0)
            miss($sformatf("results changed %0.3f us before DONE", (t_done - t_result) / 1000.0));
        check_known("after DONE");
    endtask

    // One conversion from START to DONE, judged against the reference model. Periods in ps.
    task automatic convert_case(input string name, input bit fine, input longint p1x, input longint p2r,
                                input longint p1r, input longint p2x, input real limit_us);
        result_t expected;
        bit      seen;
        int      m_expected;

        wait_idle();
        m_expected = fine ? 64 : 16;
        expected = grucap_ref::convert(m_expected, reset_pulse, p1x, p2r, p1r, p2x);
        set_periods(p1x, p2r, p1r, p2x);
        mode = fine;
        watch_sequence();
        pulse_start();
        t_start = t_fall;
        if (done !== 1'b0)
            miss("DONE still high after START");
        wait_done(limit_us, seen);
        if (!seen)
            miss($sformatf("no DONE within %0.0f us", limit_us));
        check_result(expected, m_expected);
        check_sequence();
        if (expected.swapped && holds != 1)
            miss($sformatf("OSC2 held %0d times in a swapped conversion", holds));
        $display("    N %0d M %0d SWAPPED %b ERR %b after %0.1f us", n, m, swapped, err,
                 (t_done - t_start) / 1000.0);
        if (!seen)
            recover();
        close_case(name);
    endtask

    // oscillator stops part-way through a conversion
    typedef enum {IN_DIRECT_PASS, AT_DIRECT_CLOSE, AT_HOLD, AT_OPENING, IN_SWAPPED_WINDOW, AT_SWAPPED_CLOSE}
        stop_point_t;
    typedef enum {SENSOR_SHORT, REFERENCE_DEAD} stop_kind_t;

    // A shorted sensor stops whichever oscillator carries Cx, and a dead reference the one that
    // carries Cref. The period is changed 1 ns after the chosen edge, before the oscillator model
    // takes it for the next ramp. AT_HOLD is the OSC1 edge on which SWAP rises, and AT_OPENING
    // the one that opens the swapped window.
    task automatic stop_case(input string name, input bit fine, input longint p1x, input longint p2r,
                             input longint p1r, input longint p2x, input stop_point_t point,
                             input stop_kind_t kind, input result_t expected, input real limit_us);
        bit seen;
        int m_expected;

        wait_idle();
        m_expected = fine ? 64 : 16;
        set_periods(p1x, p2r, p1r, p2x);
        mode = fine;
        watch_sequence();
        pulse_start();
        t_start = t_fall;
        if (done !== 1'b0)
            miss("DONE still high after START");

        fork
            begin
                case (point)
                    IN_DIRECT_PASS: repeat (m_expected / 4) @(posedge osc1);
                    AT_DIRECT_CLOSE: repeat (m_expected) @(posedge osc1);
                    AT_HOLD:         @(posedge swap);
                    AT_OPENING:      @(negedge osc2_en);
                    default: begin
                        @(negedge osc2_en);
                        @(posedge osc2_en);
                        repeat (point == AT_SWAPPED_CLOSE ? m_expected : m_expected / 4) @(posedge osc1);
                    end
                endcase
                #1;
                if (kind == SENSOR_SHORT) begin
                    osc1_model.period_direct = 0.0;
                    osc2_model.period_swapped = 0.0;
                end else begin
                    osc1_model.period_swapped = 0.0;
                    osc2_model.period_direct = 0.0;
                end
                $display("    %s %0.1f us after START", kind.name(), ($realtime - t_start) / 1000.0);
            end
        join_none
        wait_done(limit_us, seen);
        disable fork;

        if (!seen)
            miss($sformatf("no DONE within %0.0f us", limit_us));
        check_result(expected, m_expected);
        check_sequence();
        if (seen)
            $display("    N %0d M %0d SWAPPED %b ERR %b after %0.1f us", n, m, swapped, err,
                     (t_done - t_start) / 1000.0);
        else
            recover();
        close_case(name);
    endtask

    function automatic result_t stopped(input int n_expected, input bit swapped_expected);
        result_t result;
        result.n = n_expected;
        result.swapped = swapped_expected;
        result.err = 1'b1;
        return result;
    endfunction

    task automatic check_cleared(input string where);
        check_known(where);
        if (done !== 1'b0 || err !== 1'b0 || swapped !== 1'b0 || n !== 10'd0 || m !== 7'd16 ||
            osc1_en !== 1'b0 || osc2_en !== 1'b0 || swap !== 1'b0)
            miss($sformatf("state %s %b", where, outputs));
    endtask

    task automatic reset_check(input string name);
        rst_n = 1'b0;
        #1;
        monitoring = 1'b1;
        check_cleared("during reset");
        #99;
        rst_n = 1'b1;
        #100;
        check_known("after reset");
        if (done !== 1'b0 || osc1_en !== 1'b0 || osc2_en !== 1'b0)
            miss($sformatf("state after reset %b", outputs));
    endtask

    // EN low: the logic is held cleared, no oscillator runs, and nothing starts when EN returns
    task automatic check_en_low(input longint hold_ps);
        enable_rises = 0;
        oscillator_edges = 0;
        check_cleared("with EN low");
        #(hold_ps / 1000.0);
        if (enable_rises != 0 || oscillator_edges != 0)
            miss($sformatf("%0d enable rises and %0d oscillator edges with EN low", enable_rises,
                           oscillator_edges));
        check_cleared("at the end of EN low");
        en = 1'b1;
        #1000;
        if (enable_rises != 0 || done !== 1'b0 || osc1_en !== 1'b0)
            miss("a conversion started when EN rose");
    endtask

    // EN falls at a chosen point of a swapped conversion
    typedef enum {IN_DIRECT_WINDOW, AT_SWAP, IN_OPENING_PULSE, IN_SWAPPED_PASS} en_point_t;

    task automatic en_drop_case(input string name, input en_point_t point);
        bit reached;

        wait_idle();
        set_periods(7_100_000, 15_000_000, 15_000_000, 7_100_000);
        mode = 1'b0;
        watch_sequence();
        pulse_start();
        t_start = t_fall;
        reached = 1'b0;
        fork
            begin
                case (point)
                    IN_DIRECT_WINDOW: #(60_000);
                    AT_SWAP:          @(posedge swap);
                    IN_OPENING_PULSE: begin
                        @(negedge osc2_en);
                        #(100);
                    end
                    IN_SWAPPED_PASS: begin
                        @(negedge osc2_en);
                        @(posedge osc2_en);
                        #(50_000);
                    end
                endcase
                reached = 1'b1;
            end
            #(3_000_000);
        join_any
        disable fork;

        if (!reached)
            miss($sformatf("%s not reached", point.name()));
        en = 1'b0;
        #1;
        $display("    EN fell %0.1f us after START", ($realtime - t_start) / 1000.0);
        check_en_low(100_000_000);
        check_sequence();
        close_case(name);
    endtask

    // An out-of-range conversion must end within the longest legal one, which is M + 3 periods
    // at the largest legal ratio of 4, or (M + 3) * 4 Cref periods.
    task automatic time_case(input string name, input int m_expected, input longint tref);
        real limit_us;
        limit_us = (m_expected + 3) * 4 * tref / 1.0e6;
        if (!(t_done > t_start))
            miss("no DONE in the last conversion");
        else if ((t_done - t_start) / 1000.0 > limit_us)
            miss($sformatf("ended after %0.1f us, longest legal conversion %0.1f us",
                           (t_done - t_start) / 1000.0, limit_us));
        close_case(name);
    endtask

    task automatic wait_done_edge(input real limit_us, output bit seen);
        seen = 1'b0;
        fork
            begin
                @(posedge done);
                seen = 1'b1;
            end
            #(limit_us * 1000.0);
        join_any
        disable fork;
    endtask

    // START placed against the DONE of a 4.7 pF conversion, offset in ps (negative: before DONE).
    // A START after DONE must give the exact count of the next conversion, one before DONE must
    // be ignored.
    task automatic start_near_done_case(input string name, input longint offset);
        result_t expected;
        bit      seen;
        realtime duration, t_second;

        wait_idle();
        expected = grucap_ref::convert(16, reset_pulse, 50_300_000, 15_000_000, 15_000_000, 50_300_000);
        set_periods(50_300_000, 15_000_000, 15_000_000, 50_300_000);
        mode = 1'b0;
        watch_sequence();

        // the same conversion twice, to time the START against the DONE of the second
        pulse_start();
        t_start = t_fall;
        wait_done_edge(3000, seen);
        duration = t_done - t_start;
        wait_idle();
        pulse_start();
        t_start = t_fall;
        if (offset < 0) begin
            #(t_start + duration + offset / 1000.0 - $realtime);
            enable_rises = 0;
            pulse_start();
            if (done !== 1'b1)
                miss("no DONE after a START that came before it");
            check_result(expected, 16);
            #(100_000);
            if (enable_rises != 0 || done !== 1'b1)
                miss($sformatf("a START %0.1f ns before DONE started a conversion", -offset / 1000.0));
        end else begin
            wait_done_edge(3000, seen);
            if (!seen)
                miss("no DONE before the START");
            #(offset / 1000.0);
            pulse_start();
            t_second = t_fall;
            if (done !== 1'b0)
                miss("DONE still high after START");
            t_start = t_second;
            wait_done(3000, seen);
            if (!seen)
                miss("no DONE after the START");
            check_result(expected, 16);
        end
        check_sequence();
        $display("    N %0d M %0d SWAPPED %b ERR %b", n, m, swapped, err);
        if (!seen)
            recover();
        close_case(name);
    endtask

    // START 0.5 ns after a short RST_N pulse that ends a conversion part-way
    task automatic start_after_reset_case(input string name);
        result_t expected;
        bit      seen;

        wait_idle();
        expected = grucap_ref::convert(16, reset_pulse, 50_300_000, 15_000_000, 15_000_000, 50_300_000);
        set_periods(50_300_000, 15_000_000, 15_000_000, 50_300_000);
        mode = 1'b0;
        watch_sequence();
        pulse_start();
        #(350_000);
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;
        #0.5;
        pulse_start();
        t_start = t_fall;
        wait_done(3000, seen);
        if (!seen)
            miss("no DONE after the START");
        check_result(expected, 16);
        check_sequence();
        $display("    N %0d M %0d SWAPPED %b ERR %b", n, m, swapped, err);
        if (!seen)
            recover();
        close_case(name);
    endtask

    // cases
    initial begin
        result_t    expected;
        bit         seen;
        logic [9:0] n_before;

        rst_n = 1'b0;
        en = 1'b1;
        start = 1'b0;
        mode = 1'b0;
        test_en = 1'b0;
        test_swap = 1'b0;

        // An enable low shorter than 100 ns leaves a timing node charged. Every legal low (a
        // START pulse, a reset pulse of OSC1 holding OSC2) is longer.
        osc1_model.discharge_time = 100.0;
        osc2_model.discharge_time = 100.0;

        reset_check("reset");
        close_case("reset");

        // direct passes, N >= M
        convert_case("direct_4p7", 0, 50_300_000, 15_000_000, 15_000_000, 50_300_000, 3000);
        convert_case("direct_6p8", 0, 70_000_000, 15_000_000, 15_000_000, 70_000_000, 3000);
        if (t_done - t_start > 19 * 70_000.0)
            miss($sformatf("conversion took %0.1f us, over M + 3 periods", (t_done - t_start) / 1000.0));
        close_case("direct_6p8_time");

        // an OSC2 edge 1 ns before and 1 ns after the direct close (24 Tref against 16 Tx)
        convert_case("direct_edge_before_close", 0, 22_500_064, 15_000_001, 15_000_001, 22_500_064, 3000);
        convert_case("direct_edge_after_close", 0, 22_499_939, 15_000_001, 15_000_001, 22_499_939, 3000);

        // boundary between the passes
        convert_case("direct_n_equals_m", 0, 15_100_000, 15_000_000, 15_000_000, 15_100_000, 3000);
        convert_case("swapped_n_below_m", 0, 14_900_000, 15_000_000, 15_000_000, 14_900_000, 3000);

        // swapped passes
        convert_case("swapped_1p0", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);
        convert_case("swapped_mismatch", 0, 7_100_000, 15_150_000, 14_900_000, 7_180_000, 3000);

        // an OSC2 edge 1 ns before and 1 ns after the swapped close (40 Tx against 16 Tref)
        convert_case("swapped_edge_before_close", 0, 5_999_975, 15_000_000, 15_000_000, 5_999_975, 3000);
        convert_case("swapped_edge_after_close", 0, 6_000_025, 15_000_000, 15_000_000, 6_000_025, 3000);

        // the same exact counts with the shortest and a too long reset pulse
        set_reset_pulse(300_000);
        convert_case("td300_direct_edge_before_close", 0, 22_500_064, 15_000_001, 15_000_001, 22_500_064, 3000);
        convert_case("td300_direct_edge_after_close", 0, 22_499_939, 15_000_001, 15_000_001, 22_499_939, 3000);
        convert_case("td300_swapped_1p0", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);
        convert_case("td300_swapped_edge_before_close", 0, 5_999_975, 15_000_000, 15_000_000, 5_999_975, 3000);
        convert_case("td300_swapped_edge_after_close", 0, 6_000_025, 15_000_000, 15_000_000, 6_000_025, 3000);
        set_reset_pulse(600_000);
        convert_case("td600_direct_edge_before_close", 0, 22_500_064, 15_000_001, 15_000_001, 22_500_064, 3000);
        convert_case("td600_direct_edge_after_close", 0, 22_499_939, 15_000_001, 15_000_001, 22_499_939, 3000);
        convert_case("td600_swapped_1p0", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);
        convert_case("td600_swapped_edge_before_close", 0, 5_999_975, 15_000_000, 15_000_000, 5_999_975, 3000);
        convert_case("td600_swapped_edge_after_close", 0, 6_000_025, 15_000_000, 15_000_000, 6_000_025, 3000);
        convert_case("td600_fine_swapped", 1, 9_200_000, 15_000_000, 15_000_000, 9_200_000, 6000);
        set_reset_pulse(400_000);

        // fine mode
        convert_case("fine_direct", 1, 50_300_000, 15_000_000, 15_000_000, 50_300_000, 6000);
        convert_case("fine_swapped", 1, 9_200_000, 15_000_000, 15_000_000, 9_200_000, 6000);
        convert_case("fast_after_fine", 0, 9_200_000, 15_000_000, 15_000_000, 9_200_000, 3000);

        // sensor faults
        convert_case("open_sensor", 0, 2_100_000, 15_000_000, 15_000_000, 2_100_000, 3000);
        convert_case("open_sensor_fine", 1, 2_100_000, 15_000_000, 15_000_000, 2_100_000, 6000);
        convert_case("shorted_direct", 0, 0, 15_000_000, 15_000_000, 0, 20000);
        time_case("shorted_direct_time", 16, 15_000_000);
        convert_case("shorted_after_swap", 0, 7_100_000, 15_000_000, 15_000_000, 0, 5000);
        convert_case("oversized_fine", 1, 300_000_000, 15_000_000, 15_000_000, 300_000_000, 30000);
        time_case("oversized_fine_time", 64, 15_000_000);
        convert_case("reference_stopped", 0, 20_000_000, 0, 0, 20_000_000, 5000);

        // an OSC1 period of 958 us (Cx about 64 Cref), which once ended after 18 ms with no ERR
        convert_case("direct_near_saturation", 0, 958_500_000, 15_000_000, 15_000_000, 958_500_000, 30000);
        time_case("direct_near_saturation_time", 16, 15_000_000);

        // range limits: a direct count of 4M is legal and 4M + 4 ends the pass, a swapped count of
        // 3M is accepted and 3M + 1 ends the pass
        convert_case("direct_largest_legal", 0, 60_300_000, 15_000_000, 15_000_000, 60_300_000, 3000);
        convert_case("direct_largest_legal_fine", 1, 60_300_000, 15_000_000, 15_000_000, 60_300_000, 6000);
        convert_case("over_range_fast", 0, 67_500_000, 15_000_000, 15_000_000, 67_500_000, 3000);
        time_case("over_range_fast_time", 16, 15_000_000);
        convert_case("over_range_fine", 1, 67_500_000, 15_000_000, 15_000_000, 67_500_000, 6000);
        time_case("over_range_fine_time", 64, 15_000_000);
        convert_case("over_range_fast_12us", 0, 54_000_000, 12_000_000, 12_000_000, 54_000_000, 3000);
        time_case("over_range_fast_12us_time", 16, 12_000_000);
        convert_case("swapped_at_limit", 0, 5_010_000, 15_000_000, 15_000_000, 5_010_000, 3000);
        convert_case("swapped_past_limit", 0, 4_900_000, 15_000_000, 15_000_000, 4_900_000, 3000);
        convert_case("reference_stopped_6p8", 0, 70_000_000, 0, 0, 70_000_000, 5000);
        if (!(t_done > t_start) || t_done - t_start > 19 * 70_000.0)
            miss($sformatf("ended after %0.1f us, over M + 3 periods", (t_done - t_start) / 1000.0));
        close_case("reference_stopped_6p8_time");

        // sensor short at the direct close (swap due and not due) and at the OSC2 hold
        stop_case("shorted_at_direct_close", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000,
                  AT_DIRECT_CLOSE, SENSOR_SHORT, stopped(-2, 0), 5000);
        stop_case("shorted_at_direct_close_n_above_m", 0, 50_300_000, 15_000_000, 15_000_000, 50_300_000,
                  AT_DIRECT_CLOSE, SENSOR_SHORT, stopped(-2, 0), 5000);
        stop_case("shorted_at_hold", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000,
                  AT_HOLD, SENSOR_SHORT, stopped(-1, 1), 5000);

        // Cref-loaded OSC1 stops in the swapped state
        stop_case("reference_dead_in_swapped_window", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000,
                  IN_SWAPPED_WINDOW, REFERENCE_DEAD, stopped(-2, 1), 10000);
        stop_case("reference_dead_at_swapped_close", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000,
                  AT_SWAPPED_CLOSE, REFERENCE_DEAD, stopped(-2, 1), 5000);
        stop_case("reference_dead_at_hold", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000,
                  AT_HOLD, REFERENCE_DEAD, stopped(-2, 1), 5000);
        stop_case("reference_dead_at_opening", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000,
                  AT_OPENING, REFERENCE_DEAD, stopped(-2, 1), 10000);

        // Cref-loaded OSC2 stops in the direct window of the largest sensor, M + 32 OSC1 periods
        stop_case("reference_dead_in_direct_window", 0, 70_000_000, 15_000_000, 15_000_000, 70_000_000,
                  IN_DIRECT_PASS, REFERENCE_DEAD, stopped(-2, 0), 5000);
        if (!(t_done > t_start) || t_done - t_start > 48 * 70_000.0)
            miss($sformatf("ended after %0.1f us, over M + 32 periods", (t_done - t_start) / 1000.0));
        close_case("reference_dead_in_direct_window_time");
        convert_case("after_faults", 0, 50_300_000, 15_000_000, 15_000_000, 50_300_000, 3000);

        // SWAPPED rises at the swap decision, a whole swapped pass ahead of DONE
        convert_case("swapped_settled", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);
        if (!(t_swapped > t_start) || t_done - t_swapped < 15_000.0)
            miss($sformatf("SWAPPED rose %0.3f us before DONE", (t_done - t_swapped) / 1000.0));
        else
            $display("    SWAPPED rose %0.1f us before DONE", (t_done - t_swapped) / 1000.0);
        close_case("swapped_before_done");

        // START next to DONE and to a reset release
        start_near_done_case("start_after_done", 500);
        start_near_done_case("start_before_done", -500);
        start_after_reset_case("start_after_reset");

        // START during a conversion is ignored
        wait_idle();
        expected = grucap_ref::convert(16, reset_pulse, 7_100_000, 15_000_000, 15_000_000, 7_100_000);
        set_periods(7_100_000, 15_000_000, 15_000_000, 7_100_000);
        mode = 1'b0;
        watch_sequence();
        pulse_start();
        t_start = t_fall;
        for (int i = 0; i < 12; i++) begin
            #(37_000);
            mode = ~mode;
            pulse_start();
        end
        mode = 1'b0;
        wait_done(3000, seen);
        if (!seen)
            miss("no DONE");
        check_result(expected, 16);
        check_sequence();
        close_case("start_while_busy");

        // RST_N in the direct window, then in the swapped window
        wait_idle();
        set_periods(7_100_000, 15_000_000, 15_000_000, 7_100_000);
        watch_sequence();
        pulse_start();
        #(60_000);
        reset_check("reset_direct");
        check_sequence();
        close_case("reset_in_direct_pass");
        convert_case("convert_after_reset_direct", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);

        wait_idle();
        set_periods(7_100_000, 15_000_000, 15_000_000, 7_100_000);
        watch_sequence();
        pulse_start();
        wait (swap === 1'b1);
        #(50_000);
        reset_check("reset_swapped");
        check_sequence();
        close_case("reset_in_swapped_pass");
        convert_case("convert_after_reset_swapped", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);

        // trim mode: both oscillators run, SWAP follows TEST_SWAP, START is ignored
        wait_idle();
        n_before = n;
        set_periods(50_300_000, 15_000_000, 15_000_000, 50_300_000);
        test_en = 1'b1;
        #1;
        if (osc1_en !== 1'b1 || osc2_en !== 1'b1 || swap !== 1'b0)
            miss($sformatf("TEST_EN: enables %b %b, SWAP %b", osc1_en, osc2_en, swap));
        test_swap = 1'b1;
        #1;
        if (swap !== 1'b1)
            miss("SWAP does not follow TEST_SWAP");
        pulse_start();
        begin
            int edges1, edges2;
            edges1 = 0;
            edges2 = 0;
            fork
                repeat (200) @(posedge osc2) edges2++;
                repeat (20) @(posedge osc1) edges1++;
            join
            if (edges1 != 20 || edges2 != 200)
                miss("oscillators do not run in trim mode");
        end
        if (done !== 1'b1 || n !== n_before)
            miss($sformatf("trim mode changed the result: DONE %b N %0d", done, n));
        test_swap = 1'b0;
        test_en = 1'b0;
        #1;
        if (osc1_en !== 1'b0 || osc2_en !== 1'b0 || swap !== 1'b0)
            miss($sformatf("after TEST_EN: enables %b %b, SWAP %b", osc1_en, osc2_en, swap));
        close_case("trim_mode");
        convert_case("convert_after_trim", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);

        // bias off: START is ignored, and EN falling ends a conversion at once
        wait_idle();
        set_periods(7_100_000, 15_000_000, 15_000_000, 7_100_000);
        en = 1'b0;
        #1000;
        enable_rises = 0;
        pulse_start();
        if (enable_rises != 0)
            miss("START with EN low raised an enable");
        check_en_low(100_000_000);
        close_case("start_with_en_low");
        convert_case("convert_after_start_with_en_low", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);

        en_drop_case("en_low_in_direct_window", IN_DIRECT_WINDOW);
        convert_case("convert_after_en_low_direct", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);
        en_drop_case("en_low_at_swap", AT_SWAP);
        en_drop_case("en_low_in_opening_pulse", IN_OPENING_PULSE);
        en_drop_case("en_low_in_swapped_pass", IN_SWAPPED_PASS);
        convert_case("convert_after_en_low_swapped", 0, 7_100_000, 15_000_000, 15_000_000, 7_100_000, 3000);

        finish();
    end

    // run-away guard
    initial begin
        #(400_000_000);
        $display("MISS watchdog: the bench ran past 400 ms");
        failed++;
        misses.push_back("watchdog");
        finish();
    end

    task automatic finish();
        if (misses.size() != 0) begin
            $display("missed cases:");
            foreach (misses[i])
                $display("  %s", misses[i]);
        end
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    endtask

endmodule
