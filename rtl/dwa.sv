// =============================================================================
// dwa.sv  Data-weighted averaging for the 8-unit DAC
// =============================================================================

module dwa (
    input  logic       clk,       // phi2d, falling edge
    input  logic       rst_n,
    input  logic [6:0] t,         // comparator outputs, thermometer
    output logic [7:0] pos,
    output logic [7:0] neg,
    output logic [2:0] dout
);

    logic [2:0] pointer;
    logic [2:0] ones;
    logic [7:0] window;
    logic [15:0] rotated;
    logic [7:0] positive;
    logic [7:0] zero;

    // Count the ones so that a bubble costs one level, never a wrong rotation
    always_comb begin
        ones = '0;
        for (int i = 0; i < 7; i++)
            ones = ones + {2'b00, t[i]};
    end

    // k positive units from the pointer, the zero unit after them
    always_comb begin
        window   = 8'((9'd1 << ones) - 9'd1);
        rotated  = {window, window} << pointer;
        positive = rotated[15:8];
        zero     = 8'd1 << 3'(pointer + ones);
        pos      = positive;
        neg      = ~(positive | zero);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= '0;
            dout    <= '0;
        end else begin
            pointer <= pointer + ones;
            dout    <= ones;
        end
    end

endmodule
