`timescale 1ns/1ps

// Reference model of a grucap conversion, from the oscillator periods and reset pulse alone

package grucap_ref;

    typedef struct packed {
        int n;          // expected N, -1 when only N < M is known, -2 when N means nothing
        bit swapped;
        bit err;
    } result_t;

    // edges at first, first + period ... strictly before limit
    function automatic longint edges_before(longint first, longint period, longint limit);
        if (limit <= first)
            return 0;
        return (limit - first - 1) / period + 1;
    endfunction

    // Times and periods are in ps, and a period of 0 stands for an oscillator that never trips.
    // p1x and p2r are the direct loads (Cx on OSC1, Cref on OSC2), p1r and p2x the swapped ones.
    // An oscillator's first edge after release comes one ramp (period - td) later.
    function automatic result_t convert(int m, longint td, longint p1x, longint p2r, longint p1r,
                                        longint p2x);
        result_t result;
        longint close, direct, swapped;
        int direct_limit, swapped_limit;

        // range limits of the up-counter
        direct_limit = 4 * m + 4;
        swapped_limit = 3 * m + 1;

        // shorted sensor: OSC2 counts on to the direct limit
        if (p1x == 0) begin
            result.n = direct_limit;
            result.swapped = 1'b0;
            result.err = 1'b1;
            return result;
        end

        // no reference oscillator: the acknowledge never comes
        if (p2r == 0) begin
            result.n = -2;
            result.swapped = 1'b0;
            result.err = 1'b1;
            return result;
        end

        // direct pass: both released at 0, closed by the M-th OSC1 edge
        close = (p1x - td) + (m - 1) * p1x;
        direct = edges_before(p2r - td, p2r, close);
        if (direct >= direct_limit) begin
            result.n = direct_limit;
            result.swapped = 1'b0;
            result.err = 1'b1;
            return result;
        end
        if (direct >= m) begin
            result.n = int'(direct);
            result.swapped = 1'b0;
            result.err = 1'b0;
            return result;
        end

        // swapped pass: opened by an OSC1 edge at 0, OSC2 released when that pulse ends at td,
        // up-counter preset to 1
        result.swapped = 1'b1;
        if (p2x == 0) begin
            result.n = -1;
            result.err = 1'b1;
            return result;
        end
        close = m * p1r;
        swapped = 1 + edges_before(td + (p2x - td), p2x, close);
        if (swapped >= swapped_limit) begin
            result.n = swapped_limit;
            result.err = 1'b1;
            return result;
        end
        result.n = int'(swapped);
        result.err = swapped < m;
        return result;
    endfunction

endpackage
