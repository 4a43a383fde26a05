// =============================================================================
// quantizer.sv  Seven comparators with their effective thresholds
// =============================================================================

module quantizer (
    input  real        sum,           // summing node, differential volts
    input  real        threshold [7], // effective thresholds, t0 lowest
    output logic [6:0] t
);

    always_comb
        for (int i = 0; i < 7; i++)
            t[i] = sum > threshold[i];

endmodule
