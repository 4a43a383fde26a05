// =============================================================================
// integrator.sv  Delaying switched-capacitor integrator, finite gain
// =============================================================================

module integrator (
    input  logic clk,           // phi2, falling edge ends the transfer
    input  logic rst_n,
    input  real  charge,        // differential charge of the input branches, C
    input  real  input_cap,     // all input branches, F
    input  real  feedback_cap,  // Ci, F
    input  real  gain_db,       // OTA DC gain
    input  real  swing,         // OTA differential swing limit, V
    output real  out
);

    real gain;
    real ratio;
    real leak;
    real scale;
    real next;

    // Finite-gain integrator: x[n+1] = leak x[n] + scale charge / Ci, with
    // leak = (1 + 1/A) / (1 + (1 + c)/A) and scale = 1 / (1 + (1 + c)/A).
    always_comb begin
        gain  = 10.0 ** (gain_db / 20.0);
        ratio = input_cap / feedback_cap;
        scale = 1.0 / (1.0 + (1.0 + ratio) / gain);
        leak  = (1.0 + 1.0 / gain) * scale;
        next  = leak * out + scale * charge / feedback_cap;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            out <= 0.0;
        else if (next > swing)
            out <= swing;
        else if (next < -swing)
            out <= -swing;
        else
            out <= next;
    end

endmodule
