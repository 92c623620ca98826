// CENTAM pin timing for the trim controller, with flags from a table

`timescale 1ns / 1ps

module centam_stub #(
    parameter logic [15:0] KEY         = 16'hA5C3,
    parameter realtime     MATCH_DELAY = 2.0
) (
    input  logic        clk,
    input  logic        search,
    input  logic        write,
    input  logic [15:0] din,
    input  logic [3:0]  addr,
    input  logic [3:0]  trim,
    output logic [15:0] match
);

    logic [15:0] flags [0:15];
    logic [3:0]  trim_latched;
    integer      errors;
    integer      writes;
    integer      searches;

    // Flag table. A line of xxxx marks a code that was not simulated.
    initial begin : load
        string  path;
        integer handle;

        for (int code = 0; code < 16; code++)
            flags[code] = 16'hxxxx;
        errors   = 0;
        writes   = 0;
        searches = 0;
        match    = 16'hxxxx;

        if ($value$plusargs("flags=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0) begin
                $display("centam_stub: cannot open flag table %0s", path);
                errors = errors + 1;
            end else begin
                $fclose(handle);
                $readmemh(path, flags);
            end
        end
    end

    // trim latch, open while clk is low
    always @(clk or trim)
        if (!clk)
            trim_latched = trim;

    // input register
    always @(posedge clk) begin
        if (write && !search) begin
            if (writes > 15 || addr !== 4'(writes) || din !== (KEY ^ (16'h0001 << writes))) begin
                $display("centam_stub: %0t: write %0d of addr %0d data %h is out of sequence",
                         $time, writes, addr, din);
                errors = errors + 1;
            end
            writes = writes + 1;
        end

        if (search && !write) begin
            if (writes != 16 || din !== KEY) begin
                $display("centam_stub: %0t: search of %h after %0d writes", $time, din, writes);
                errors = errors + 1;
            end
            searches = searches + 1;
            match <= #(MATCH_DELAY) flags[trim_latched];
        end
    end

    // Clears the bookkeeping between runs of one simulation. match goes back
    // to x because a real macro powers up with unknown latches.
    task automatic restart();
        writes   = 0;
        searches = 0;
        match    = 16'hxxxx;
    endtask

endmodule
