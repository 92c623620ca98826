// CENTAM pin timing for the trim controller, with flags from a table

`timescale 1ns / 1ps

module centam_stub #(
    parameter logic [15:0] KEY         = 16'hA5C3,
    parameter realtime     MATCH_DELAY = 2.0,
    parameter realtime     CLEAR_DELAY = 0.4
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
    logic        search_in;
    logic        write_in;
    logic [15:0] din_in;
    logic [3:0]  addr_in;
    logic [3:0]  trim_in;
    integer      errors;
    integer      clears;
    integer      writes;
    integer      searches;

    // Flag table. A line of xxxx marks a code that was not simulated.
    initial begin : load
        string  path;
        integer handle;

        for (int code = 0; code < 16; code++)
            flags[code] = 16'hxxxx;
        errors   = 0;
        clears   = 0;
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

    // input and trim latches, open while clk is low
    always @(clk or search or write or din or addr or trim) begin
        if (!clk) begin
            search_in = search;
            write_in  = write;
            din_in    = din;
            addr_in   = addr;
            trim_in   = trim;
        end
    end

    // The valid bits power up unknown, so exactly one clear must come before
    // the first write.
    always @(posedge clk) begin
        if (search_in && write_in) begin
            if (clears != 0 || writes != 0) begin
                $display("centam_stub: %0t: clear after %0d clears and %0d writes", $time, clears, writes);
                errors = errors + 1;
            end
            clears = clears + 1;
            match <= #(CLEAR_DELAY) 16'h0000;
        end

        if (write_in && !search_in) begin
            if (clears != 1 || writes > 15 || addr_in !== 4'(writes)
                || din_in !== (KEY ^ (16'h0001 << writes))) begin
                $display("centam_stub: %0t: write %0d of addr %0d data %h after %0d clears is out of sequence",
                         $time, writes, addr_in, din_in, clears);
                errors = errors + 1;
            end
            writes = writes + 1;
        end

        if (search_in && !write_in) begin
            if (clears != 1 || writes != 16 || din_in !== KEY) begin
                $display("centam_stub: %0t: search of %h after %0d clears and %0d writes",
                         $time, din_in, clears, writes);
                errors = errors + 1;
            end
            searches = searches + 1;
            match <= #(MATCH_DELAY) flags[trim_in];
        end
    end

    // Clears the bookkeeping between runs of one simulation. match goes back
    // to x because a real macro powers up with unknown latches.
    task automatic restart();
        clears   = 0;
        writes   = 0;
        searches = 0;
        match    = 16'hxxxx;
    endtask

endmodule
