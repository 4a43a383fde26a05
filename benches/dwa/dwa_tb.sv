// =============================================================================
// dwa_tb.sv  Self-checking testbench of the DWA logic
// =============================================================================

`timescale 1ns / 1ps

module dwa_tb;

    // -------------------------------------------------------------------------
    // Stimulus plan
    // -------------------------------------------------------------------------
    localparam int unsigned SEED = 32'h5eb2_a1c3;
    localparam int SWEEPS       = 8;        // ordered passes over all 128 words
    localparam int SEGMENTS     = 800;      // random and clean-thermometer runs
    localparam int REPORTED     = 8;        // failures described in the log
    localparam int RESET_CYCLE  = 3000;     // one reset in the middle of the run

    logic       clk;
    logic       rst_n;
    logic [6:0] t;
    logic [7:0] pos;
    logic [7:0] neg;
    logic [2:0] dout;

    dwa dut (
        .clk   (clk),
        .rst_n (rst_n),
        .t     (t),
        .pos   (pos),
        .neg   (neg),
        .dout  (dout)
    );

    // -------------------------------------------------------------------------
    // Reference model and tallies
    // -------------------------------------------------------------------------
    int unsigned state;
    int          failures;
    int          cycles;
    int          pointer;               // model pointer, 0 to 7
    int          usage [8];             // positive uses in the current clean run
    int          run_total;             // sum of counts in the current clean run
    int          rotations;             // full rotations checked for equal use
    bit          seen [128][8];         // word and pointer pairs driven

    function automatic int unsigned next_random();
        // xorshift32, so the order is the same in every simulator
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return state;
    endfunction

    function automatic int ones_of(input logic [7:0] value);
        int count = 0;
        for (int i = 0; i < 8; i++)
            count += int'(value[i]);
        return count;
    endfunction

    function automatic bit is_clean(input logic [6:0] word);
        return ((word + 7'd1) & word) == 7'd0;
    endfunction

    function automatic void fail(input string text);
        failures++;
        if (failures <= REPORTED)
            $display("fail at cycle %0d: %s", cycles, text);
    endfunction

    function automatic void restart_tally();
        for (int i = 0; i < 8; i++)
            usage[i] = 0;
        run_total = 0;
    endfunction

    // -------------------------------------------------------------------------
    // Checks of one cycle, with POS and NEG settled before the falling edge
    // -------------------------------------------------------------------------
    function automatic void check_outputs(input logic [6:0] word);
        int   count;
        int   level;
        int   zero_unit;
        logic [7:0] zero;
        logic [7:0] expected_pos;

        count     = ones_of({1'b0, word});
        level     = ones_of(pos) - ones_of(neg);
        zero      = ~(pos | neg);
        zero_unit = (pointer + 7) % 8;
        seen[word][pointer] = 1'b1;

        if ($isunknown({pos, neg}))
            fail($sformatf("unknown output, t %b pos %b neg %b", word, pos, neg));
        if ((pos & neg) != 8'd0)
            fail($sformatf("pos and neg overlap, t %b pos %b neg %b", word, pos, neg));
        if (zero != (8'd1 << zero_unit))
            fail($sformatf("zero units %b, expected unit %0d, t %b pointer %0d",
                           zero, zero_unit, word, pointer));
        if (level != 2 * count - 7)
            fail($sformatf("level %0d, expected %0d, t %b", level, 2 * count - 7, word));

        if (is_clean(word)) begin
            expected_pos = 8'd0;
            for (int j = 0; j < count; j++)
                expected_pos[(pointer + j) % 8] = 1'b1;
            if (pos != expected_pos)
                fail($sformatf("pos %b, expected %b, clean t %b pointer %0d",
                               pos, expected_pos, word, pointer));
            for (int i = 0; i < 8; i++)
                usage[i] += int'(pos[i]);
            run_total += count;
            if (run_total != 0 && run_total % 8 == 0) begin
                rotations++;
                for (int i = 0; i < 8; i++)
                    if (usage[i] != run_total / 8)
                        fail($sformatf("unit %0d used %0d times in %0d rotations",
                                       i, usage[i], run_total / 8));
            end
        end else begin
            restart_tally();
        end
    endfunction

    // -------------------------------------------------------------------------
    // One cycle: word set while CLK is high, register edge on the fall
    // -------------------------------------------------------------------------
    task automatic drive(input logic [6:0] word);
        int count;

        @(posedge clk);
        #1 t = word;
        #4 check_outputs(word);

        @(negedge clk);
        #1;
        count = ones_of({1'b0, word});
        if (dout !== 3'(count))
            fail($sformatf("dout %b, expected %0d, t %b", dout, count, word));
        pointer = (pointer + count) % 8;
        cycles++;

        if (cycles == RESET_CYCLE)
            apply_reset();
    endtask

    task automatic apply_reset();
        @(posedge clk);
        #2 rst_n = 1'b0;
        #1;
        pointer = 0;
        if (dout !== 3'd0)
            fail($sformatf("dout %b during reset", dout));
        check_outputs(t);
        restart_tally();
        @(negedge clk);
        #4 rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Clock, 25 ns
    // -------------------------------------------------------------------------
    initial clk = 1'b1;
    always #12.5 clk = ~clk;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    initial begin
        int unsigned draw;
        int          length;
        int          count;
        int          missing;

        state     = SEED;
        failures  = 0;
        cycles    = 0;
        pointer   = 0;
        rotations = 0;
        restart_tally();

        // reset
        t     = 7'd0;
        rst_n = 1'b0;
        #30 rst_n = 1'b1;

        // every word in order, then in a shuffled order
        for (int sweep = 0; sweep < SWEEPS; sweep++)
            for (int word = 0; word < 128; word++)
                drive(7'(sweep % 2 == 0 ? word : (word * 37 + sweep) % 128));

        // runs of any word and runs of clean thermometer words
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            draw   = next_random();
            length = 8 + int'(draw % 57);
            if (segment % 2 == 0) begin
                for (int i = 0; i < length; i++)
                    drive(7'(next_random() % 128));
            end else begin
                for (int i = 0; i < length; i++) begin
                    count = int'(next_random() % 8);
                    drive(7'((1 << count) - 1));
                end
            end
        end

        // every word at every pointer
        missing = 0;
        for (int word = 0; word < 128; word++)
            for (int p = 0; p < 8; p++)
                if (!seen[word][p])
                    missing++;
        if (missing != 0)
            fail($sformatf("%0d word and pointer pairs never driven", missing));

        $display("cycles driven %0d, full rotations checked %0d, pairs missed %0d",
                 cycles, rotations, missing);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
