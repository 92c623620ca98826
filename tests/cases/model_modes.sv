// Runs centam_model through a list of operations and prints its outputs after each

`timescale 1ns / 1ps

module model_modes #(
    parameter real VDD         = 1.2,
    parameter real T_CQ        = 0.35,
    parameter real T_SL        = 0.13,
    parameter real T_REP0      = 0.2,
    parameter real T_STEP      = 0.05,
    parameter real T_SE        = 0.2,
    parameter real T_CAPTURE   = 0.15,
    parameter real T_FLAG_FALL = 0.19,
    parameter real T_FLAG_RISE = 0.23,
    parameter real T_ENCODE    = 0.3,
    parameter real I_MISS      = 30.0,
    parameter real C_ML        = 20.0,
    parameter real V_TRIP      = 0.6,
    parameter real V_DROOP     = 0.05
);

    logic        clk = 1'b0;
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

    realtime edge_time;
    realtime last_flag;
    realtime last_hit;

    centam_model #(
        .VDD(VDD), .T_CQ(T_CQ), .T_SL(T_SL), .T_REP0(T_REP0), .T_STEP(T_STEP), .T_SE(T_SE),
        .T_CAPTURE(T_CAPTURE), .T_FLAG_FALL(T_FLAG_FALL), .T_FLAG_RISE(T_FLAG_RISE),
        .T_ENCODE(T_ENCODE), .I_MISS(I_MISS), .C_ML(C_ML), .V_TRIP(V_TRIP), .V_DROOP(V_DROOP)
    ) model (
        .clk, .search, .write, .din, .mask, .addr, .trim, .sleep, .match, .hit, .hit_addr, .multi
    );

    always @(match) last_flag = $realtime;
    always @(hit or hit_addr or multi) last_hit = $realtime;

    // one 20 ns cycle with the inputs set while clk is low
    task automatic cycle(input logic do_search, input logic do_write);
        search = do_search;
        write  = do_write;
        #5;
        clk = 1'b1;
        edge_time = $realtime;
        last_flag = 0.0;
        last_hit  = 0.0;
        #10;
        clk = 1'b0;
        search = 1'b0;
        write  = 1'b0;
        #5;
    endtask

    task automatic show(input string name);
        $display("%0s match=%h hit=%b hit_addr=%h multi=%b flag_ns=%.4f encode_ns=%.4f miss_margin_v=%.4f",
                 name, match, hit, hit_addr, multi,
                 last_flag > edge_time ? last_flag - edge_time : 0.0,
                 last_hit > edge_time ? last_hit - edge_time : 0.0, model.miss_margin_v);
    endtask

    // One operation a line: clear, write ADDR WORD, search KEY CODE MASK, idle,
    // sleep (enter with clk low, print, wake), sleep_early KEY CODE MASK (a
    // search, then sleep 1.05 ns after its edge) or clock_in_sleep.
    initial begin : run
        string  path, operation;
        integer handle, items, count;
        logic [15:0] word;
        logic [15:0] key;
        logic [14:0] bits;
        integer      number;

        if (!$value$plusargs("operations=%s", path)) begin
            $display("model_modes: needs +operations=FILE");
            $finish(0);
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("model_modes: cannot open %0s", path);
            $finish(0);
        end

        count = 0;
        #10;
        while (!$feof(handle)) begin
            items = $fscanf(handle, "%s", operation);
            if (items != 1)
                break;
            if (operation == "clear") begin
                cycle(1'b1, 1'b1);
            end else if (operation == "write") begin
                items = $fscanf(handle, "%d %h\n", number, word);
                addr = 4'(number);
                din  = word;
                cycle(1'b0, 1'b1);
            end else if (operation == "search") begin
                items = $fscanf(handle, "%h %d %h\n", key, number, bits);
                din  = key;
                trim = 4'(number);
                mask = bits;
                cycle(1'b1, 1'b0);
            end else if (operation == "idle") begin
                cycle(1'b0, 1'b0);
            end else if (operation == "sleep") begin
                sleep = 1'b1;
                #0.001;
                show("asleep");
                #200;
                sleep = 1'b0;
                #10;
                show("awake");
            end else if (operation == "sleep_early") begin
                // a search with a 1 ns high phase and sleep right after it
                items = $fscanf(handle, "%h %d %h\n", key, number, bits);
                din    = key;
                trim   = 4'(number);
                mask   = bits;
                search = 1'b1;
                #5;
                clk = 1'b1;
                edge_time = $realtime;
                #1;
                clk = 1'b0;
                search = 1'b0;
                #0.05;
                sleep = 1'b1;
                #5;
                sleep = 1'b0;
                #10;
            end else if (operation == "clock_in_sleep") begin
                sleep = 1'b1;
                #10;
                cycle(1'b0, 1'b0);
                sleep = 1'b0;
            end else begin
                $display("model_modes: unknown operation %0s", operation);
                $finish(0);
            end
            show(operation);
            count++;
        end
        $fclose(handle);
        $display("modes operations=%0d", count);
        $finish(0);
    end

endmodule
