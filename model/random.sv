// =============================================================================
// random.sv  Seeded Gaussian samples for the thermal noise
// =============================================================================

package random;

    // xorshift64* keeps the sequence fixed for a seed on every host and
    // simulator, which the simulator's own $urandom does not promise.
    longint unsigned state = 64'h9E37_79B9_7F4A_7C15;

    function automatic void reseed(input longint unsigned value);
        state = value ^ 64'h9E37_79B9_7F4A_7C15;
        if (state == 0)
            state = 64'h1;
        repeat (8) void'(next());
    endfunction

    function automatic longint unsigned next();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return state * 64'h2545_F491_4F6C_DD1D;
    endfunction

    // uniform on (0, 1)
    function automatic real uniform();
        return (real'(next() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller
    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

endpackage
