// =============================================================================
// dwa_cosim.v  DWA wrapper with one vector each way for d_cosim
// =============================================================================

// d_cosim needs exactly one input and one output vector, because vlnggen
// reorders separate ports.
module dwa_cosim (
    input  wire [8:0]  din,    // {rst_n, clk, t[6:0]}
    output wire [18:0] dout    // {dout[2:0], neg[7:0], pos[7:0]}
);

    wire [7:0] pos;
    wire [7:0] neg;
    wire [2:0] code;

    dwa core (
        .clk   (din[7]),
        .rst_n (din[8]),
        .t     (din[6:0]),
        .pos   (pos),
        .neg   (neg),
        .dout  (code)
    );

    assign dout = {code, neg, pos};

endmodule
