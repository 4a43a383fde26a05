// =============================================================================
// dac.sv  Eight DAC units with their own capacitances
// =============================================================================

module dac (
    input  real        sample,       // held input, differential volts
    input  real        noise,        // input-referred thermal noise, volts
    input  logic [7:0] pos,
    input  logic [7:0] neg,
    input  real        unit_cap [8], // F
    input  real        reference,    // VREFP - VREFN, volts
    output real        charge        // into Ci1, C
);

    // Each unit samples the input in phase 1 and takes +VR, -VR or zero
    // across its plates in phase 2.
    always_comb begin
        charge = 0.0;
        for (int i = 0; i < 8; i++)
            charge = charge + unit_cap[i] * (sample + noise
                     - reference * (real'(pos[i]) - real'(neg[i])));
    end

endmodule
