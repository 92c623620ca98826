// Real-number model of the CENTAM macro. Each search works out when sen, the
// search lines, rml and se move from the latched trim code, and which valid
// words' matchlines have fallen far enough and early enough over the unmasked
// columns for their latch to read a miss. A flag that changes moves at se plus
// the flag delay, and hit, hit_addr and multi follow the flags after T_ENCODE.
// A clear drops every valid bit and flag, and sleep holds the flags low until
// the first search after wake. The search's timing and margins are kept for
// the benches to read.

`timescale 1ns / 1ps

module centam_model #(
    // Defaults are round typical values near the traced search at tt; every
    // bench passes its own.
    parameter real VDD         = 1.2,    // V
    parameter real T_CQ        = 0.35,   // ns
    parameter real T_SL        = 0.13,   // ns
    parameter real T_REP0      = 0.14,   // ns
    parameter real T_STEP      = 0.055,  // ns
    parameter real T_SE        = 0.2,    // ns
    parameter real T_CAPTURE   = 0.16,   // ns
    parameter real T_FLAG_FALL = 0.2,    // ns
    parameter real T_FLAG_RISE = 0.2,    // ns
    parameter real T_ENCODE    = 0.3,    // ns
    parameter real I_MISS      = 60.0,   // uA
    parameter real C_ML        = 21.0,   // fF
    parameter real V_TRIP      = 0.6,    // V
    parameter real V_DROOP     = 0.05    // V
) (
    input  logic        clk,
    input  logic        search,
    input  logic        write,
    input  logic [15:0] din,
    input  logic [14:0] mask,
    input  logic [3:0]  addr,
    input  logic [3:0]  trim,
    input  logic        sleep,
    output logic [15:0] match,
    output logic        hit,
    output logic [3:0]  hit_addr,
    output logic        multi
);

    // margin when no word of that kind was searched, V
    localparam real NO_WORD = 1.0e3;

    logic [15:0] words [0:15];
    logic [15:0] valid;
    logic [15:0] flags;
    logic        search_in;
    logic        write_in;
    logic [15:0] din_in;
    logic [14:0] mask_in;
    logic [3:0]  addr_in;
    logic [3:0]  trim_in;

    // observables of the last search
    real    search_ns;
    real    wake_ns;
    real    miss_margin_v;
    real    match_margin_v;
    real    t_se_ns;
    integer code;
    integer searches;
    integer clears;

    // time by which every scheduled flag and encoder change has landed
    realtime settled;

    // clk edge of the search whose outputs are on their way (negative for any other operation), and the
    // encoder outputs last scheduled
    realtime    search_at;
    logic       hit_next;
    logic [3:0] addr_next;
    logic       multi_next;

    function automatic real larger(real a, real b);
        return a > b ? a : b;
    endfunction

    function automatic real smaller(real a, real b);
        return a < b ? a : b;
    endfunction

    initial begin
        valid          = 16'hxxxx;
        match          = 16'hxxxx;
        flags          = 16'hxxxx;
        hit            = 1'bx;
        hit_addr       = 4'hx;
        multi          = 1'bx;
        search_ns      = 0.0;
        wake_ns        = 0.0;
        miss_margin_v  = NO_WORD;
        match_margin_v = NO_WORD;
        t_se_ns        = 0.0;
        code           = 0;
        searches       = 0;
        clears         = 0;
        settled        = 0.0;
        search_at      = -1.0;
        hit_next       = 1'bx;
        addr_next      = 4'hx;
        multi_next     = 1'bx;
    end

    // input and trim latches, open while clk is low
    always_latch begin
        if (!clk) begin
            search_in = search;
            write_in  = write;
            din_in    = din;
            mask_in   = mask;
            addr_in   = addr;
            trim_in   = trim;
        end
    end

    always @(posedge clk) begin : evaluate
        real         t_sl, t_se, t_cross, slope, v_ml, t_flag;
        integer      mismatches;
        logic [15:0] next, difference, compared;
        logic        state;

        // Sleep needs a stopped clock, so an edge in sleep gives unknown flags
        // rather than a guess at what the macro does.
        state = sleep;
        search_at = -1.0;
        if (state !== 1'b0) begin
            flags = 16'hxxxx;
            match = 16'hxxxx;
            settled = larger(settled, $realtime);
        end else if (search_in && write_in) begin
            valid = 16'h0000;
            flags = 16'h0000;
            match <= #(T_CQ) 16'h0000;
            settled = larger(settled, $realtime + T_CQ + T_ENCODE);
            clears = clears + 1;
        end else if (write_in && !search_in) begin
            words[addr_in] = din_in;
            valid[addr_in] = 1'b1;
        end else if (search_in && !write_in) begin
            code      = trim_in;
            search_at = $realtime;
            wake_ns   = 0.0;
            t_sl      = T_CQ + T_SL;
            t_se = t_sl + T_REP0 + code * T_STEP + T_SE;

            // column 15 has no mask bit
            compared = {1'b1, ~mask_in};

            search_ns      = 0.0;
            miss_margin_v  = NO_WORD;
            match_margin_v = NO_WORD;
            for (int word = 0; word < 16; word++) begin
                // Icarus 13 reads stale bits when $countones or $isunknown
                // takes an expression (its issue 1411), so both take variables.
                // An unknown valid bit, or a valid word, key, mask or code
                // with unknown bits, gives an unknown flag rather than a
                // guess, so a missing clear or write cannot pass a trim.
                difference = (words[word] ^ din_in) & compared;
                mismatches = $countones(difference);
                state      = valid[word];
                if ($isunknown(state)) begin
                    next[word] = 1'bx;
                end else if (!state) begin
                    next[word] = 1'b0;
                end else if ($isunknown(difference) || $isunknown(trim_in)) begin
                    next[word] = 1'bx;
                end else if (mismatches == 0) begin
                    v_ml           = VDD - V_DROOP;
                    match_margin_v = smaller(match_margin_v, v_ml - V_TRIP);
                    next[word]     = v_ml - V_TRIP > 0.0;
                end else begin
                    slope         = mismatches * I_MISS / C_ML;
                    v_ml          = larger(0.0, VDD - slope * (t_se - t_sl));
                    t_cross       = t_sl + (VDD - V_TRIP) / slope;
                    miss_margin_v = smaller(miss_margin_v, V_TRIP - v_ml);
                    next[word]    = t_se - t_cross < T_CAPTURE;
                end

                // flags that keep their value do not move
                if (next[word] !== flags[word]) begin
                    t_flag = t_se + (next[word] === 1'b0 ? T_FLAG_FALL : T_FLAG_RISE);
                    match[word] <= #(t_flag) next[word];
                    search_ns = larger(search_ns, t_flag);
                end
            end

            flags    = next;
            t_se_ns  = t_se;
            searches = searches + 1;
            settled  = larger(settled, $realtime + search_ns + T_ENCODE);
        end
    end

    // Sleep drops the flags and the encoder outputs at once. A flag change
    // still on its way would land afterwards, so entry before the outputs have
    // settled, or with clk high, leaves them unknown.
    always @(posedge sleep) begin : sleep_entry
        search_at = -1.0;
        if ($realtime < settled || clk !== 1'b0) begin
            flags    = 16'hxxxx;
            match    = 16'hxxxx;
            hit      = 1'bx;
            hit_addr = 4'hx;
            multi    = 1'bx;
        end else begin
            flags    = 16'h0000;
            match    = 16'h0000;
            hit      = 1'b0;
            hit_addr = 4'd0;
            multi    = 1'b0;
        end
        hit_next   = hit;
        addr_next  = hit_addr;
        multi_next = multi;
    end

    // hit, lowest matching word and more than one match
    always @(match) begin : encode
        logic [15:0] flags_now;
        logic [3:0]  lowest;
        logic        any, several;
        integer      count;

        flags_now = match;
        count     = $countones(flags_now);
        lowest    = 4'd0;
        for (int word = 15; word >= 0; word--)
            if (flags_now[word])
                lowest = 4'(word);

        if ($isunknown(flags_now)) begin
            any     = 1'bx;
            lowest  = 4'hx;
            several = 1'bx;
        end else begin
            any     = count > 0;
            several = count > 1;
        end

        // a search's wake time counts only the changes that reach the pins
        if (any !== hit_next || lowest !== addr_next || several !== multi_next) begin
            if (search_at >= 0.0)
                wake_ns = larger(wake_ns, $realtime - search_at + T_ENCODE);
            hit_next   = any;
            addr_next  = lowest;
            multi_next = several;
        end
        hit      <= #(T_ENCODE) any;
        hit_addr <= #(T_ENCODE) lowest;
        multi    <= #(T_ENCODE) several;
    end

endmodule
