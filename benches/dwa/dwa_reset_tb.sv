// =============================================================================
// dwa_reset_tb.sv  Reset test of the DWA logic from unknown state
// =============================================================================

`timescale 1ns / 1ps

module dwa_reset_tb;

    localparam int CYCLES = 16;         // cycles observed after reset

    logic       clk;
    logic       rst_n;
    logic [6:0] t;
    logic [7:0] pos;
    logic [7:0] neg;
    logic [2:0] dout;

    int seeded;
    int unknowns;
    int samples;

    dwa dut (
        .clk   (clk),
        .rst_n (rst_n),
        .t     (t),
        .pos   (pos),
        .neg   (neg),
        .dout  (dout)
    );

    function automatic int unknown_bits(input logic [18:0] value);
        int count = 0;
        for (int i = 0; i < 19; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic sample();
        unknowns += unknown_bits({pos, neg, dout});
        samples++;
    endtask

    initial begin
        seeded   = 0;
        unknowns = 0;
        samples  = 0;

        // unknown inputs and registers
        clk   = 1'bx;
        rst_n = 1'bx;
        t     = 7'bx;
        force dut.pointer = 3'bx;
        force dut.dout    = 3'bx;
        #5;
        release dut.pointer;
        release dut.dout;
        #5 seeded = unknown_bits({pos, neg, dout});

        // reset with known inputs
        rst_n = 1'b0;
        #5;
        clk = 1'b1;
        t   = 7'b0000111;
        #10 clk = 1'b0;
        #12.5 clk = 1'b1;
        #5 rst_n = 1'b1;

        // cycles after reset, sampled on both halves
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            #2 t = 7'((1 << ((cycle * 5) % 8)) - 1);
            #3 sample();
            #2.5 clk = 1'b0;
            #5 sample();
            #7.5 clk = 1'b1;
        end
        #5 sample();

        $display("unknown bits seeded before reset %0d, samples after reset %0d", seeded, samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
