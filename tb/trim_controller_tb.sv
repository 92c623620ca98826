// Self-checking testbench of the trim controller on synthetic flag tables

`timescale 1ns / 1ps

module trim_controller_tb;

    localparam logic [15:0] NONE = 16'hxxxx;
    localparam int          MAX_PASS = trim_limits::MAX_PASS;
    localparam int          MIDDLE = MAX_PASS / 2;

    logic        clk = 1'b0;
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

    integer failures = 0;
    integer reset_unknowns = 0;

    // flag table of the running case, code c in bits 16c + 15 .. 16c
    logic [255:0] table_bits;

    trim_controller dut (
        .clk, .rst_n, .start, .match, .search, .write, .din, .addr, .trim,
        .fuse_code, .done, .fail
    );

    centam_stub stub (
        .clk, .search, .write, .din, .addr, .trim, .match
    );

    always #5 clk = ~clk;

    function automatic integer unknown_outputs();
        logic [31:0] outputs;
        integer      count;

        outputs = {search, write, din, addr, trim, fuse_code, done, fail};
        count = 0;
        for (int i = 0; i < 32; i++)
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    function automatic logic idle_outputs();
        return search === 1'b0 && write === 1'b0 && addr === 4'd0 && din === 16'h0000
            && trim === 4'd0 && fuse_code === 4'd0 && done === 1'b0 && fail === 1'b0;
    endfunction

    // table builders
    task automatic fill(input integer first, input integer last, input logic [15:0] word);
        for (int code = first; code <= last; code++)
            table_bits[16 * code +: 16] = word;
    endtask

    task automatic set(input integer code, input logic [15:0] word);
        table_bits[16 * code +: 16] = word;
    endtask

    task automatic reset_and_start();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // One trim on the current table. A failing case expects fuse_code 0.
    task automatic run_case(input string name, input logic expect_fail, input logic [3:0] expect_code);
        integer errors_before;
        integer cycles;
        integer searches_after;
        logic   bad;
        logic   unknown;
        logic   [3:0] held_code;
        logic   held_fail;

        for (int code = 0; code < 16; code++)
            stub.flags[code] = table_bits[16 * code +: 16];
        stub.restart();
        errors_before = stub.errors;
        bad = 1'b0;
        unknown = 1'b0;

        reset_and_start();

        // run to done
        cycles = 0;
        while (done !== 1'b1 && cycles < 80) begin
            if (unknown_outputs() != 0)
                unknown = 1'b1;
            @(negedge clk);
            cycles++;
        end

        if (done !== 1'b1 || fail !== expect_fail || fuse_code !== expect_code)
            bad = 1'b1;
        if (unknown || unknown_outputs() != 0)
            bad = 1'b1;
        $display("case %0s: done=%b fail=%b fuse_code=%0d (expected fail=%b fuse_code=%0d)",
                 name, done, fail, fuse_code, expect_fail, expect_code);

        // Outputs must hold after done. A start pulse and moving flags are
        // applied to check that nothing restarts.
        held_code = fuse_code;
        held_fail = fail;
        @(negedge clk);
        searches_after = stub.searches;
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
            || fuse_code !== held_code || stub.searches != searches_after || stub.writes != 16
            || stub.clears != 1) begin
            $display("case %0s: outputs moved after done", name);
            bad = 1'b1;
        end

        if (stub.errors != errors_before) begin
            $display("case %0s: %0d stub errors", name, stub.errors - errors_before);
            bad = 1'b1;
        end
        if (bad) begin
            $display("case %0s: FAIL", name);
            failures++;
        end
    endtask

    initial begin
        // reset test
        #3;
        rst_n = 1'b0;
        #1;
        reset_unknowns += unknown_outputs();
        repeat (3) begin
            @(negedge clk);
            reset_unknowns += unknown_outputs();
        end
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            reset_unknowns += unknown_outputs();
            if (!idle_outputs()) begin
                $display("reset: outputs not idle after reset");
                failures++;
            end
        end

        // pass at code 0
        fill(0, 15, 16'h0000);
        run_case("pass_at_0", 1'b0, 4'd3);

        // pass in the middle, each code below it missing in other words
        fill(0, 15, 16'h0000);
        for (int code = 0; code < MIDDLE; code++)
            set(code, 16'h8001 << code);
        run_case($sformatf("pass_at_%0d", MIDDLE), 1'b0, 4'(MIDDLE + 3));

        // highest code that is fused, and the one above it
        fill(0, MAX_PASS - 1, 16'h0001);
        fill(MAX_PASS, 15, 16'h0000);
        run_case($sformatf("pass_at_%0d", MAX_PASS), 1'b0, 4'(MAX_PASS + 3));

        fill(0, MAX_PASS, 16'h0002);
        fill(MAX_PASS + 1, 15, 16'h0000);
        run_case($sformatf("pass_at_%0d", MAX_PASS + 1), 1'b1, 4'd0);

        fill(0, 14, 16'h1000);
        set(15, 16'h0000);
        run_case("pass_at_15", 1'b1, 4'd0);

        fill(0, 15, 16'h0400);
        run_case("no_pass", 1'b1, 4'd0);

        // codes above the first pass not simulated
        fill(0, MIDDLE - 1, 16'h0008);
        set(MIDDLE, 16'h0000);
        fill(MIDDLE + 1, 15, NONE);
        run_case($sformatf("x_above_pass_at_%0d", MIDDLE), 1'b0, 4'(MIDDLE + 3));

        set(0, 16'h0000);
        fill(1, 15, NONE);
        run_case("x_above_pass_at_0", 1'b0, 4'd3);

        fill(0, MAX_PASS - 1, 16'h0800);
        set(MAX_PASS, 16'h0000);
        fill(MAX_PASS + 1, 15, NONE);
        run_case($sformatf("x_above_pass_at_%0d", MAX_PASS), 1'b0, 4'(MAX_PASS + 3));

        fill(0, MAX_PASS, 16'h0800);
        set(MAX_PASS + 1, 16'h0000);
        fill(MAX_PASS + 2, 15, NONE);
        run_case($sformatf("x_above_pass_at_%0d", MAX_PASS + 1), 1'b1, 4'd0);

        // codes above the first pass that fail again must not matter
        fill(0, MIDDLE - 1, 16'hFFFF);
        set(MIDDLE, 16'h0000);
        fill(MIDDLE + 1, 15, 16'hFFFF);
        run_case($sformatf("fail_above_pass_at_%0d", MIDDLE), 1'b0, 4'(MIDDLE + 3));

        // Pipeline slips. Only the first pass and the codes above it are all
        // low, and the code below misses in one bit, so a flag sampled one
        // edge early or late, or a trim that lags its search, moves the code.
        fill(0, MAX_PASS - 2, 16'hFFFF);
        set(MAX_PASS - 1, 16'h0008);
        fill(MAX_PASS, 15, 16'h0000);
        run_case($sformatf("slip_pass_at_%0d", MAX_PASS), 1'b0, 4'(MAX_PASS + 3));

        set(0, 16'h8000);
        fill(1, 15, 16'h0000);
        run_case("slip_pass_at_1", 1'b0, 4'd4);

        fill(0, MAX_PASS - 1, 16'h7FFF);
        set(MAX_PASS, 16'h0001);
        fill(MAX_PASS + 1, 15, 16'h0000);
        run_case($sformatf("slip_pass_at_%0d", MAX_PASS + 1), 1'b1, 4'd0);

        fill(0, 15, 16'hFFFF);
        set(MAX_PASS - 1, 16'h0200);
        set(MAX_PASS, 16'h0000);
        set(MAX_PASS + 1, 16'h0200);
        run_case($sformatf("single_pass_at_%0d", MAX_PASS), 1'b0, 4'(MAX_PASS + 3));

        // reset in the middle of the search steps, then a full trim
        fill(0, 15, 16'hFFFF);
        for (int code = 0; code < 16; code++)
            stub.flags[code] = table_bits[16 * code +: 16];
        stub.restart();
        reset_and_start();
        repeat (20) @(negedge clk);
        #2;
        rst_n = 1'b0;
        #1;
        reset_unknowns += unknown_outputs();
        if (!idle_outputs()) begin
            $display("reset: outputs not idle after reset during the trim");
            failures++;
        end
        @(negedge clk);
        rst_n = 1'b1;
        set(0, 16'h0010);
        fill(1, 15, 16'h0000);
        run_case("after_reset_pass_at_1", 1'b0, 4'd4);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
