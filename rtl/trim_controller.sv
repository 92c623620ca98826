// After start the trim controller clears the macro's valid bits, writes sixteen
// words that each differ from KEY in one bit, then searches KEY once a cycle
// while stepping the replica trim code up from 0. Flags of the search launched
// with code c are read two edges later, so that code is carried in sensed_code
// to pair with them. The first code with all flags low plus GUARD is fused, and
// fail is raised when no code passes or the pass is above MAX_PASS.

`timescale 1ns / 1ps

// Highest passing code that is fused. The benches and the replay read it here.
package trim_limits;
    localparam int MAX_PASS = 2;
endpackage

module trim_controller #(
    parameter logic [15:0] KEY      = 16'hA5C3,
    parameter int          GUARD    = 3,
    parameter int          MAX_PASS = trim_limits::MAX_PASS
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] match,
    output logic        search,
    output logic        write,
    output logic [15:0] din,
    output logic [3:0]  addr,
    output logic [3:0]  trim,
    output logic [3:0]  fuse_code,
    output logic        done,
    output logic        fail
);

    typedef enum logic [2:0] {IDLE, CLEAR, WRITE, SEARCH, FINISHED} state_t;

    state_t     state;
    logic       sensed_valid;
    logic [3:0] sensed_code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            search       <= 1'b0;
            write        <= 1'b0;
            din          <= 16'h0000;
            addr         <= 4'd0;
            trim         <= 4'd0;
            fuse_code    <= 4'd0;
            done         <= 1'b0;
            fail         <= 1'b0;
            sensed_valid <= 1'b0;
            sensed_code  <= 4'd0;
        end else begin
            case (state)
                // search and write together clear every valid bit
                IDLE: begin
                    if (start) begin
                        search <= 1'b1;
                        write  <= 1'b1;
                        state  <= CLEAR;
                    end
                end

                CLEAR: begin
                    search <= 1'b0;
                    addr   <= 4'd0;
                    din    <= KEY ^ 16'h0001;
                    state  <= WRITE;
                end

                // sixteen writes, word i at address i
                WRITE: begin
                    if (addr == 4'd15) begin
                        write  <= 1'b0;
                        addr   <= 4'd0;
                        din    <= KEY;
                        search <= 1'b1;
                        trim   <= 4'd0;
                        state  <= SEARCH;
                    end else begin
                        addr <= addr + 4'd1;
                        din  <= KEY ^ (16'h0001 << (addr + 4'd1));
                    end
                end

                // The search driven at edge k is registered by the macro at
                // k + 1 and its flags are read here at k + 2. sensed_code is
                // the code of that search and trim already holds the next one.
                SEARCH: begin
                    if (sensed_valid && match == 16'h0000) begin
                        search <= 1'b0;
                        done   <= 1'b1;
                        state  <= FINISHED;
                        if (sensed_code > 4'(MAX_PASS))
                            fail <= 1'b1;
                        else
                            fuse_code <= sensed_code + 4'(GUARD);
                    end else if (sensed_valid && sensed_code == 4'd15) begin
                        search <= 1'b0;
                        done   <= 1'b1;
                        fail   <= 1'b1;
                        state  <= FINISHED;
                    end else begin
                        sensed_valid <= search;
                        sensed_code  <= trim;

                        // Trim moves at the edge that closes the macro's trim
                        // latch, so the latch hold time at the pin must stay
                        // below our clock-to-output delay.
                        if (search) begin
                            if (trim == 4'd15)
                                search <= 1'b0;
                            else
                                trim <= trim + 4'd1;
                        end
                    end
                end

                // hold results until reset
                default: begin
                    search <= 1'b0;
                    write  <= 1'b0;
                end
            endcase
        end
    end

endmodule
