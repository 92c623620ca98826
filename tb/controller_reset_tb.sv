// Reset test of the trim controller on the real-number model: unknown output bits after reset

`timescale 1ns / 1ps

module controller_reset_tb;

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
    wire         hit;
    wire  [3:0]  hit_addr;
    wire         multi;
    logic [14:0] mask = 15'h0000;
    logic        sleep = 1'b0;

    integer reset_unknowns = 0;
    integer samples = 0;

    trim_controller controller (
        .clk, .rst_n, .start, .match, .search, .write, .din, .addr, .trim,
        .fuse_code, .done, .fail
    );

    centam_model model (
        .clk, .search, .write, .din, .mask, .addr, .trim, .sleep, .match, .hit, .hit_addr, .multi
    );

    always #5 clk = ~clk;

    // Counts the unknown bits of all 32 output bits. $isunknown takes a
    // variable because Icarus 13 misreads expressions there.
    task automatic count();
        logic [31:0] outputs;
        logic        bit_value;

        outputs = {search, write, din, addr, trim, fuse_code, done, fail};
        for (int i = 0; i < 32; i++) begin
            bit_value = outputs[i];
            if ($isunknown(bit_value))
                reset_unknowns++;
        end
        samples++;
    endtask

    initial begin
        // Power up with reset released and the flags unknown, then assert
        // reset between edges, since it is asynchronous.
        #3;
        rst_n = 1'b0;
        #1;
        count();

        // held in reset
        repeat (3) begin
            @(negedge clk);
            count();
            @(posedge clk);
            #1;
            count();
        end

        // released, idle
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1;
            count();
        end

        // a whole trim after the release, every edge
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (40) begin
            @(posedge clk);
            #1;
            count();
        end
        if (done !== 1'b1)
            $display("controller_reset_tb: the trim did not finish");

        $display("sampled %0d times", samples);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
