// Self-checking testbench of the trim controller trimming the real-number model

`timescale 1ns / 1ps

// One controller and one model with its own parameter set. PASS is the first
// passing code the set was chosen for (16 for none). The macro's mask pins are
// tied low and sleep is held low while the controller runs.
module trim_case #(
    parameter int  PASS        = 0,
    parameter real VDD         = 1.2,
    parameter real T_CQ        = 0.35,
    parameter real T_SL        = 0.13,
    parameter real T_REP0      = 0.3,
    parameter real T_STEP      = 0.055,
    parameter real T_SE        = 0.2,
    parameter real T_CAPTURE   = 0.15,
    parameter real T_FLAG_FALL = 0.2,
    parameter real T_FLAG_RISE = 0.2,
    parameter real I_MISS      = 60.0,
    parameter real C_ML        = 21.0,
    parameter real V_TRIP      = 0.6,
    parameter real V_DROOP     = 0.05
) (
    input logic clk
);

    localparam logic [15:0] KEY = 16'hA5C3;
    localparam int MAX_PASS = trim_limits::MAX_PASS;
    localparam int CYCLE_LIMIT = 80;

    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    wire  [15:0] match;
    wire         search;
    wire         write;
    wire  [15:0] din;
    wire  [3:0]  addr;
    wire  [3:0]  trim;
    wire  [3:0]  fuse_code;
    wire         done;
    wire         fail;
    wire         hit;
    wire  [3:0]  hit_addr;
    wire         multi;
    logic [14:0] mask = 15'h0000;
    logic        sleep = 1'b0;

    // operations the model took, counted from each start
    integer clears = 0;
    integer writes = 0;
    integer early_writes = 0;

    trim_controller controller (
        .clk, .rst_n, .start, .match, .search, .write, .din, .addr, .trim,
        .fuse_code, .done, .fail
    );

    centam_model #(
        .VDD(VDD), .T_CQ(T_CQ), .T_SL(T_SL), .T_REP0(T_REP0), .T_STEP(T_STEP), .T_SE(T_SE),
        .T_CAPTURE(T_CAPTURE), .T_FLAG_FALL(T_FLAG_FALL), .T_FLAG_RISE(T_FLAG_RISE),
        .I_MISS(I_MISS), .C_ML(C_ML), .V_TRIP(V_TRIP), .V_DROOP(V_DROOP)
    ) model (
        .clk, .search, .write, .din, .mask, .addr, .trim, .sleep, .match, .hit, .hit_addr, .multi
    );

    // The latches hold what the edge closed on while clk is high.
    always @(posedge clk) begin
        if (model.search_in === 1'b1 && model.write_in === 1'b1) begin
            clears++;
        end else if (model.write_in === 1'b1 && model.search_in === 1'b0) begin
            writes++;
            if (clears == 0)
                early_writes++;
        end
    end

    // First code at which a one-bit miss is captured, from the model equations
    // rather than from the model, 16 when no code passes.
    function automatic int first_pass();
        real t_sl, t_cross, t_se;

        t_sl    = T_CQ + T_SL;
        t_cross = t_sl + (VDD - V_TRIP) * C_ML / I_MISS;
        for (int code = 0; code < 16; code++) begin
            t_se = t_sl + T_REP0 + code * T_STEP + T_SE;
            if (t_se - t_cross >= T_CAPTURE)
                return code;
        end
        return 16;
    endfunction

    // $isunknown takes a variable, not an expression, under Icarus 13
    function automatic logic unknown_outputs();
        logic [31:0] outputs;

        outputs = {search, write, din, addr, trim, fuse_code, done, fail};
        return $isunknown(outputs);
    endfunction

    // flags and encoder outputs, and whether the encoder agrees with the flags
    function automatic logic unknown_flags();
        logic [21:0] flags;

        flags = {match, hit, hit_addr, multi};
        return $isunknown(flags);
    endfunction

    function automatic logic encoder_wrong();
        logic [15:0] flags;
        logic [3:0]  lowest;
        int          count;

        flags  = match;
        count  = $countones(flags);
        lowest = 4'd0;
        for (int word = 15; word >= 0; word--)
            if (flags[word])
                lowest = 4'(word);
        return hit !== (count > 0) || multi !== (count > 1) || hit_addr !== lowest;
    endfunction

    function automatic logic idle_outputs();
        return search === 1'b0 && write === 1'b0 && addr === 4'd0 && din === 16'h0000
            && trim === 4'd0 && fuse_code === 4'd0 && done === 1'b0 && fail === 1'b0;
    endfunction

    task automatic reset_and_start();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b1;
        clears = 0;
        writes = 0;
        early_writes = 0;
        @(negedge clk);
        start = 1'b0;
    endtask

    // One trim from reset, optionally reset again after reset_after cycles
    // and restarted. bad is set when any check fails.
    task automatic run(input string name, input int reset_after, output logic bad);
        int          pass;
        logic        expect_fail;
        logic [3:0]  expect_code;
        int          cycles;
        int          searches_at_done;
        logic [3:0]  held_code;
        logic        held_fail;
        int          unknown_after_clear;

        bad = 1'b0;
        unknown_after_clear = 0;
        pass = first_pass();
        expect_fail = pass > MAX_PASS;
        expect_code = expect_fail ? 4'd0 : 4'(pass + 3);
        if (pass != PASS) begin
            $display("case %0s: the parameter set passes at %0d, not %0d", name, pass, PASS);
            bad = 1'b1;
        end

        // Power-up state: unwritten words and valid bits read x, so every
        // word must be cleared and written to pass.
        for (int word = 0; word < 16; word++)
            model.words[word] = 16'hxxxx;
        model.valid = 16'hxxxx;

        reset_and_start();

        // reset in the middle of the search steps
        if (reset_after > 0) begin
            repeat (reset_after) @(negedge clk);
            if (search !== 1'b1 || done !== 1'b0) begin
                $display("case %0s: not searching when reset", name);
                bad = 1'b1;
            end
            #2;
            rst_n = 1'b0;
            #1;
            if (!idle_outputs()) begin
                $display("case %0s: outputs not idle in reset", name);
                bad = 1'b1;
            end
            @(negedge clk);
            rst_n = 1'b1;
            @(negedge clk);
            start = 1'b1;
            clears = 0;
            writes = 0;
            early_writes = 0;
            @(negedge clk);
            start = 1'b0;
        end

        // run to done. Flags are sampled half a cycle after each edge, so once
        // a clear has been taken they must be known and encoded.
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            if (unknown_outputs())
                bad = 1'b1;
            @(negedge clk);
            if (clears > 0 && (unknown_flags() || encoder_wrong()))
                unknown_after_clear++;
            cycles++;
        end
        $display("case %0s: pass at %0d, done=%b fail=%b fuse_code=%0d after %0d cycles (expected fail=%b fuse_code=%0d)",
                 name, pass, done, fail, fuse_code, cycles, expect_fail, expect_code);
        if (done !== 1'b1 || fail !== expect_fail || fuse_code !== expect_code || unknown_outputs())
            bad = 1'b1;

        // one clear ahead of the sixteen writes
        if (clears != 1 || writes != 16 || early_writes != 0) begin
            $display("case %0s: %0d clears and %0d writes, %0d writes before the clear",
                     name, clears, writes, early_writes);
            bad = 1'b1;
        end
        if (unknown_after_clear != 0) begin
            $display("case %0s: flags unknown or wrongly encoded at %0d samples after the clear",
                     name, unknown_after_clear);
            bad = 1'b1;
        end

        // the sixteen one-bit misses
        for (int word = 0; word < 16; word++)
            if (model.words[word] !== (KEY ^ (16'h0001 << word))) begin
                $display("case %0s: word %0d holds %h", name, word, model.words[word]);
                bad = 1'b1;
            end

        // Outputs must hold after done. A start pulse and forced flags check
        // that nothing restarts.
        held_code = fuse_code;
        held_fail = fail;
        @(negedge clk);
        searches_at_done = model.searches;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        force match = 16'h0000;
        repeat (3) @(negedge clk);
        force match = 16'hFFFF;
        repeat (3) @(negedge clk);
        release match;
        repeat (2) @(negedge clk);
        if (search !== 1'b0 || write !== 1'b0 || done !== 1'b1 || fail !== held_fail
            || fuse_code !== held_code || model.searches != searches_at_done) begin
            $display("case %0s: outputs moved after done", name);
            bad = 1'b1;
        end

        if (bad)
            $display("case %0s: FAIL", name);
    endtask

endmodule


module controller_model_tb;

    localparam logic [15:0] KEY = 16'hA5C3;
    localparam int MAX_PASS = trim_limits::MAX_PASS;
    localparam int MIDDLE = MAX_PASS / 2;

    // The one-bit miss current that puts the first pass at code pass, with se
    // half a step clear of the capture limit on either side.
    function automatic real miss_current(input int pass, input real t_rep0, input real t_step, input real t_se,
                                         input real t_capture, input real swing, input real c_ml);
        return swing * c_ml / (t_rep0 + t_se - t_capture + (pass - 0.5) * t_step);
    endfunction

    localparam real MIDDLE_I_MISS = miss_current(MIDDLE, 0.15, 0.055, 0.2, 0.15, 0.6, 21.0);

    logic clk = 1'b0;
    int   failures = 0;
    logic bad;

    always #5 clk = ~clk;

    // parameter sets, one a first passing code
    trim_case #(.PASS(0), .T_REP0(0.18), .I_MISS(miss_current(0, 0.18, 0.055, 0.2, 0.15, 0.6, 21.0))) pass_at_0 (.clk);
    trim_case #(.PASS(MIDDLE), .T_REP0(0.15), .I_MISS(MIDDLE_I_MISS)) pass_in_middle (.clk);
    trim_case #(.PASS(MAX_PASS), .T_REP0(0.1), .T_STEP(0.05), .C_ML(20.0),
                .I_MISS(miss_current(MAX_PASS, 0.1, 0.05, 0.2, 0.15, 0.6, 20.0))) pass_at_max (.clk);
    trim_case #(.PASS(MAX_PASS + 1), .T_REP0(0.12), .T_SE(0.22), .T_CAPTURE(0.14), .T_STEP(0.06),
                .V_TRIP(0.55), .C_ML(22.0),
                .I_MISS(miss_current(MAX_PASS + 1, 0.12, 0.06, 0.22, 0.14, 0.65, 22.0))) pass_above_max (.clk);
    trim_case #(.PASS(16), .VDD(1.08), .I_MISS(8.0)) no_pass (.clk);

    // model driven directly, with the parameters of pass_in_middle
    logic        search = 1'b0;
    logic        write = 1'b0;
    logic [15:0] din = 16'h0000;
    logic [14:0] mask = 15'h0000;
    logic [3:0]  addr = 4'd0;
    logic [3:0]  trim = 4'd0;
    logic        sleep = 1'b0;
    wire  [15:0] match;
    wire         hit;
    wire  [3:0]  hit_addr;
    wire         multi;

    centam_model #(
        .VDD(1.2), .T_CQ(0.35), .T_SL(0.13), .T_REP0(0.15), .T_STEP(0.055), .T_SE(0.2),
        .T_CAPTURE(0.15), .T_FLAG_FALL(0.2), .T_FLAG_RISE(0.2), .I_MISS(MIDDLE_I_MISS), .C_ML(21.0),
        .V_TRIP(0.6), .V_DROOP(0.05)
    ) direct (
        .clk, .search, .write, .din, .mask, .addr, .trim, .sleep, .match, .hit, .hit_addr, .multi
    );

    // After a clear and the sixteen writes, searches KEY at codes MIDDLE,
    // MIDDLE - 1 (MIDDLE + 1 when MIDDLE is 0) and MIDDLE on successive edges,
    // then clears again. Each code is set in the low phase and the pin moves to
    // 0 at every edge, so the model must use the code that the pin held when
    // the edge closed the trim latch.
    task automatic code_change(output logic bad);
        logic [3:0]  code;
        logic [3:0]  other;
        logic [15:0] flags;
        int          searches;

        bad = 1'b0;
        other = MIDDLE == 0 ? 4'd1 : 4'(MIDDLE - 1);
        @(negedge clk);
        search = 1'b1;
        write  = 1'b1;
        for (int word = 0; word < 16; word++) begin
            @(negedge clk);
            search = 1'b0;
            write  = 1'b1;
            addr   = 4'(word);
            din    = KEY ^ (16'h0001 << word);
        end
        @(negedge clk);
        write  = 1'b0;
        search = 1'b1;
        din    = KEY;

        for (int step = 0; step < 3; step++) begin
            code  = step == 1 ? other : 4'(MIDDLE);
            flags = code >= pass_in_middle.first_pass() ? 16'h0000 : 16'hFFFF;
            #2;
            trim = code;
            @(posedge clk);
            trim <= 4'd0;
            @(negedge clk);
            $display("code_change: code %0d read %h", direct.code, match);
            if (direct.code != code || match !== flags) begin
                $display("code_change: expected code %0d to read %h", code, flags);
                bad = 1'b1;
            end
        end

        // A clear drops the flags and the valid bits and keeps the words, so
        // a search of word 0's own data then misses.
        searches = direct.searches;
        write = 1'b1;
        addr  = 4'd0;
        din   = 16'h0000;
        @(negedge clk);
        if (direct.searches != searches || direct.words[0] !== (KEY ^ 16'h0001) || match !== 16'h0000
            || direct.valid !== 16'h0000 || hit !== 1'b0 || multi !== 1'b0 || hit_addr !== 4'd0) begin
            $display("code_change: search and write both high did not clear");
            bad = 1'b1;
        end
        write = 1'b0;
        din   = KEY ^ 16'h0001;
        trim  = 4'(MIDDLE);
        @(negedge clk);
        search = 1'b0;
        if (match !== 16'h0000 || direct.searches != searches + 1) begin
            $display("code_change: a cleared word read %h", match);
            bad = 1'b1;
        end

        if (bad)
            $display("case code_change: FAIL");
    endtask

    initial begin
        pass_at_0.run("pass_at_0", 0, bad);
        failures += bad;
        pass_in_middle.run($sformatf("pass_at_%0d", MIDDLE), 0, bad);
        failures += bad;
        pass_at_max.run($sformatf("pass_at_%0d", MAX_PASS), 0, bad);
        failures += bad;
        pass_above_max.run($sformatf("pass_at_%0d", MAX_PASS + 1), 0, bad);
        failures += bad;
        no_pass.run("no_pass", 0, bad);
        failures += bad;
        pass_in_middle.run("reset_mid_trim", 19, bad);
        failures += bad;
        code_change(bad);
        failures += bad;

        $display("failures = %0d", failures);
        $finish(0);
    end

    // a hung case leaves no failures line
    initial begin
        #20000;
        $display("controller_model_tb: time limit reached");
        $finish(0);
    end

endmodule
