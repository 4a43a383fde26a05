// =============================================================================
// shevra_model.sv  Real-number model of the Shevra modulator
// =============================================================================

module shevra_model;

    import random::*;

    // -------------------------------------------------------------------------
    // Parameters, from plusargs
    // -------------------------------------------------------------------------
    real    frequency     = 202026.3671875;   // 331 periods in 2^16 cycles
    real    amplitude_dbfs = -1.0;
    real    full_scale    = 0.5;              // peak differential volts at 0 dBFS
    real    reference     = 0.667;            // VREFP - VREFN
    real    unit          = 97.28e-15;        // nominal cap_cmim 8 x 8 um
    real    hd2           = 0.0;
    real    hd3           = 0.0;
    real    gain1_db      = 200.0;
    real    gain2_db      = 200.0;
    real    swing1        = 0.5;
    real    swing2        = 0.5;
    real    ci1           = 8.0 * 97.28e-15;
    real    cs2           = 2.0 * 97.28e-15;
    real    ci2           = 2.0 * 97.28e-15;
    real    cg            = 10.24e-15;
    real    cff0          = 97.28e-15;
    real    cff1          = 194.56e-15;
    real    cff2          = 97.28e-15;
    real    summer_gain   = 0.207;
    real    noise1_uv     = 0.0;              // integrator 1, input-referred rms per cycle
    real    noise2_uv     = 0.0;              // integrator 2, input-referred rms per cycle
    int     noise_on      = 1;
    int     seed          = 1;
    int     cycles        = 65536;
    string  out_path      = "codes.txt";
    real    unit_cap  [8];
    real    threshold [7];

    // -------------------------------------------------------------------------
    // Clocks and state
    // -------------------------------------------------------------------------
    logic       phi1d = 1'b0;
    logic       phi2 = 1'b0;
    logic       phi2d = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    real        noise1 = 0.0;
    real        noise2 = 0.0;
    real        sample;
    real        sum;
    real        x1;
    real        x2;
    real        x1_held;
    real        x2_held;
    real        charge1;
    real        charge_dac;
    real        charge2;
    real        input_cap1;
    logic [6:0] t;
    logic [7:0] pos;
    logic [7:0] neg;
    logic [2:0] dout;

    // -------------------------------------------------------------------------
    // Blocks
    // -------------------------------------------------------------------------
    sampler u_sampler (
        .clk(phi1d), .vin(vin), .hd2(hd2), .hd3(hd3), .sample(sample)
    );

    summer u_summer (
        .clk(phi1d), .vin(vin), .x1(x1), .x2(x2),
        .weight_input(cff0), .weight_x1(cff1), .weight_x2(cff2),
        .gain(summer_gain), .unit(unit), .sum(sum)
    );

    quantizer u_quantizer (.sum(sum), .threshold(threshold), .t(t));

    dwa u_dwa (.clk(phi2d), .rst_n(rst_n), .t(t), .pos(pos), .neg(neg), .dout(dout));

    dac u_dac (
        .sample(sample), .noise(noise1), .pos(pos), .neg(neg),
        .unit_cap(unit_cap), .reference(reference), .charge(charge_dac)
    );

    // integrator 2 and the resonator sample x1 and x2 on phi1d
    always_ff @(negedge phi1d) begin
        x1_held <= x1;
        x2_held <= x2;
    end

    // resonator: Cg takes -x2 into the first integrator
    always_comb begin
        charge1    = charge_dac - cg * x2_held;
        input_cap1 = cg;
        for (int i = 0; i < 8; i++)
            input_cap1 = input_cap1 + unit_cap[i];
        charge2    = cs2 * (x1_held + noise2);
    end

    integrator u_integrator1 (
        .clk(phi2), .rst_n(rst_n), .charge(charge1), .input_cap(input_cap1),
        .feedback_cap(ci1), .gain_db(gain1_db), .swing(swing1), .out(x1)
    );

    integrator u_integrator2 (
        .clk(phi2), .rst_n(rst_n), .charge(charge2), .input_cap(cs2),
        .feedback_cap(ci2), .gain_db(gain2_db), .swing(swing2), .out(x2)
    );

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        int  file;
        real peak;
        real value;
        string name;

        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs));
        void'($value$plusargs("reference=%f", reference));
        void'($value$plusargs("unit=%f", unit));
        void'($value$plusargs("hd2=%f", hd2));
        void'($value$plusargs("hd3=%f", hd3));
        void'($value$plusargs("gain1_db=%f", gain1_db));
        void'($value$plusargs("gain2_db=%f", gain2_db));
        void'($value$plusargs("swing1=%f", swing1));
        void'($value$plusargs("swing2=%f", swing2));
        void'($value$plusargs("ci1=%f", ci1));
        void'($value$plusargs("cs2=%f", cs2));
        void'($value$plusargs("ci2=%f", ci2));
        void'($value$plusargs("cg=%f", cg));
        void'($value$plusargs("cff0=%f", cff0));
        void'($value$plusargs("cff1=%f", cff1));
        void'($value$plusargs("cff2=%f", cff2));
        void'($value$plusargs("summer_gain=%f", summer_gain));
        void'($value$plusargs("noise1_uv=%f", noise1_uv));
        void'($value$plusargs("noise2_uv=%f", noise2_uv));
        void'($value$plusargs("noise=%d", noise_on));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("out=%s", out_path));

        // units default to the nominal unit, thresholds to the ideal
        // (k - 3) VR / 4 carried through the summer
        for (int i = 0; i < 8; i++) begin
            unit_cap[i] = unit;
            name = $sformatf("unit%0d=%%f", i);
            if ($value$plusargs(name, value))
                unit_cap[i] = value;
        end
        for (int i = 0; i < 7; i++) begin
            threshold[i] = summer_gain * cff0 / unit * (i - 3) * reference / 4.0;
            name = $sformatf("threshold%0d_mv=%%f", i);
            if ($value$plusargs(name, value))
                threshold[i] = value * 1e-3;
        end

        random::reseed(longint'(seed));
        peak = full_scale * 10.0 ** (amplitude_dbfs / 20.0);
        file = $fopen(out_path, "w");
        if (file == 0) begin
            $display("cannot write %s", out_path);
            $fatal(1);
        end

        #1 rst_n = 1'b1;

        for (int n = 0; n < cycles; n++) begin
            // phase 1: sample, sum and decide
            vin   = peak * $sin(6.283185307179586 * frequency * n / 40.0e6);
            phi1d = 1'b1;
            if (noise_on != 0) begin
                noise1 = noise1_uv * 1e-6 * random::gaussian();
                noise2 = noise2_uv * 1e-6 * random::gaussian();
            end
            #12 phi1d = 1'b0;

            // phase 2: DAC and integrators, then the DWA pointer
            #1 phi2 = 1'b1;
            phi2d = 1'b1;
            #11 phi2 = 1'b0;
            #0.5 phi2d = 1'b0;
            #0.5 $fwrite(file, "%0d\n", dout);
        end

        $fclose(file);
        $finish;
    end

endmodule
