// =============================================================================
// sampler.sv  Bootstrapped input sampling with its distortion
// =============================================================================

module sampler (
    input  logic clk,           // phi1d, falling edge freezes the sample
    input  real  vin,           // differential input, volts
    input  real  hd2,           // second-order coefficient, 1/V
    input  real  hd3,           // third-order coefficient, 1/V^2
    output real  sample
);

    always_ff @(negedge clk)
        sample <= vin + hd2 * vin * vin + hd3 * vin * vin * vin;

endmodule
