// Writes sixteen words into centam_model and prints its flags and observables after each search

`timescale 1ns / 1ps

module model_probe #(
    parameter real VDD         = 1.2,
    parameter real T_CQ        = 0.35,
    parameter real T_SL        = 0.13,
    parameter real T_REP0      = 0.14,
    parameter real T_STEP      = 0.055,
    parameter real T_SE        = 0.2,
    parameter real T_CAPTURE   = 0.16,
    parameter real T_FLAG_FALL = 0.2,
    parameter real T_FLAG_RISE = 0.2,
    parameter real I_MISS      = 60.0,
    parameter real C_ML        = 21.0,
    parameter real V_TRIP      = 0.6,
    parameter real V_DROOP     = 0.05
);

    logic        clk = 1'b0;
    logic        search = 1'b0;
    logic        write = 1'b0;
    logic [15:0] din = 16'h0000;
    logic [3:0]  addr = 4'd0;
    logic [14:0] mask = 15'h0000;
    logic [3:0]  trim = 4'd0;
    logic        sleep = 1'b0;
    wire  [15:0] match;
    wire         hit;
    wire  [3:0]  hit_addr;
    wire         multi;

    logic [15:0] stored [0:15];
    realtime     edge_time;
    realtime     last_flag;

    centam_model #(
        .VDD(VDD), .T_CQ(T_CQ), .T_SL(T_SL), .T_REP0(T_REP0), .T_STEP(T_STEP), .T_SE(T_SE),
        .T_CAPTURE(T_CAPTURE), .T_FLAG_FALL(T_FLAG_FALL), .T_FLAG_RISE(T_FLAG_RISE),
        .I_MISS(I_MISS), .C_ML(C_ML), .V_TRIP(V_TRIP), .V_DROOP(V_DROOP)
    ) model (
        .clk, .search, .write, .din, .mask, .addr, .trim, .sleep, .match, .hit, .hit_addr, .multi
    );

    // 20 ns period, so that slow parameter sets settle within the high phase
    always #10 clk = ~clk;

    always @(posedge clk) edge_time = $realtime;
    always @(match) last_flag = $realtime;

    initial begin : run
        string  words_path, searches_path;
        integer handle, items;
        logic [15:0] key;
        integer      code;

        if (!$value$plusargs("words=%s", words_path) || !$value$plusargs("searches=%s", searches_path)) begin
            $display("model_probe: needs +words=FILE and +searches=FILE");
            $finish(0);
        end
        $readmemh(words_path, stored);

        // clear, then writes
        @(negedge clk);
        search = 1'b1;
        write  = 1'b1;
        @(negedge clk);
        search = 1'b0;
        for (int word = 0; word < 16; word++) begin
            @(negedge clk);
            write = 1'b1;
            addr  = 4'(word);
            din   = stored[word];
        end
        @(negedge clk);
        write = 1'b0;

        // searches, one a line as "KEY CODE"
        handle = $fopen(searches_path, "r");
        if (handle == 0) begin
            $display("model_probe: cannot open %0s", searches_path);
            $finish(0);
        end
        while (!$feof(handle)) begin
            items = $fscanf(handle, "%h %d\n", key, code);
            if (items != 2)
                break;
            search = 1'b1;
            din    = key;
            trim   = 4'(code);
            @(negedge clk);
            search = 1'b0;
            $display("search code=%0d match=%h t_se_ns=%.4f search_ns=%.4f flag_ns=%.4f miss_margin_v=%.4f match_margin_v=%.4f",
                     model.code, match, model.t_se_ns, model.search_ns,
                     last_flag > edge_time ? last_flag - edge_time : 0.0,
                     model.miss_margin_v, model.match_margin_v);
        end
        $fclose(handle);
        $display("probe searches=%0d", model.searches);
        $finish(0);
    end

endmodule
