// Replays a measured flag table to the trim controller and prints its result

`timescale 1ns / 1ps

module replay_top;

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
    integer      cycles;

    trim_controller controller (
        .clk, .rst_n, .start, .match, .search, .write, .din, .addr, .trim,
        .fuse_code, .done, .fail
    );

    centam_stub stub (
        .clk, .search, .write, .din, .addr, .trim, .match
    );

    always #5 clk = ~clk;

    initial begin
        if (!$test$plusargs("flags=")) begin
            $display("replay_top: no flag table given (+flags=FILE)");
            $finish(0);
        end

        #3;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < 100) begin
            @(negedge clk);
            cycles++;
        end

        $display("replay done=%b fail=%b fuse_code=%0d stub_errors=%0d clears=%0d searches=%0d cycles=%0d",
                 done, fail, fuse_code, stub.errors, stub.clears, stub.searches, cycles);
        $finish(0);
    end

endmodule
