// =============================================================================
// summer.sv  Passive feedforward summer on the quantizer input
// =============================================================================

module summer (
    input  logic clk,           // phi1d, falling edge freezes the sum
    input  real  vin,
    input  real  x1,
    input  real  x2,
    input  real  weight_input,  // Cff0, F
    input  real  weight_x1,     // Cff1, F
    input  real  weight_x2,     // Cff2, F
    input  real  gain,          // summing-node volts per volt through one unit
    input  real  unit,          // unit capacitor, F
    output real  sum
);

    always_ff @(negedge clk)
        sum <= gain * (weight_input * vin + weight_x1 * x1 + weight_x2 * x2) / unit;

endmodule
