// ============================================================================
// dco.va      Behavioural DCO and a time-step guard for edges
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module dco_behavioural(band4, band3, band2, band1, band0,
                       fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
                       ckv, vdda, vss);
    inout band4, band3, band2, band1, band0;
    inout fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    inout ckv, vdda, vss;
    electrical band4, band3, band2, band1, band0;
    electrical fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical ckv, vdda, vss;

    // Phase drift from f_center, in cycles
    electrical drift;

    // ------------------------------------------------------------------------
    // Fitted parameters
    // ------------------------------------------------------------------------
    parameter real f_center    = 900e6  from (0:inf);
    parameter real band_center = 16     from [0:31];
    parameter real k_fine2     = 0.0;
    // Frequency step of each fine bit, MSB last
    parameter real fine_w0     = 0.28e6;
    parameter real fine_w1     = 0.56e6;
    parameter real fine_w2     = 1.12e6;
    parameter real fine_w3     = 2.24e6;
    parameter real fine_w4     = 4.48e6;
    parameter real fine_w5     = 8.96e6;
    parameter real fine_w6     = 17.92e6;
    parameter real fine_w7     = 35.84e6;
    parameter real band_ratio  = 0.04   from (-1:inf);
    parameter real duty        = 0.5    from (0.05:0.95);
    parameter real vdd         = 1.2    from (0:inf);
    parameter real phase0      = 0.0    from [0:1);

    // ------------------------------------------------------------------------
    // Output stage
    // ------------------------------------------------------------------------
    parameter real t_edge      = 50e-12  from (0:inf);
    parameter real edge_step   = 2.5e-12 from (0:inf);
    parameter real r_out       = 100     from (0:inf);
    parameter real v_smooth    = 0.03    from (0:inf);

    real band, fine, freq, phase, level, sharpness, sine, running;
    real cycle, rise, fall, ahead;
    real bit0, bit1, bit2, bit3, bit4, bit5, bit6, bit7;

    analog function real bit_of;
        input v, half, width;
        real v, half, width;
        begin
            bit_of = 0.5 * (1.0 + tanh((v - half) / width));
        end
    endfunction

    analog begin
        // Codes from the pins
        band = 16 * bit_of(V(band4, vss), vdd / 2, v_smooth)
             +  8 * bit_of(V(band3, vss), vdd / 2, v_smooth)
             +  4 * bit_of(V(band2, vss), vdd / 2, v_smooth)
             +  2 * bit_of(V(band1, vss), vdd / 2, v_smooth)
             +      bit_of(V(band0, vss), vdd / 2, v_smooth);
        bit7 = bit_of(V(fine7, vss), vdd / 2, v_smooth);
        bit6 = bit_of(V(fine6, vss), vdd / 2, v_smooth);
        bit5 = bit_of(V(fine5, vss), vdd / 2, v_smooth);
        bit4 = bit_of(V(fine4, vss), vdd / 2, v_smooth);
        bit3 = bit_of(V(fine3, vss), vdd / 2, v_smooth);
        bit2 = bit_of(V(fine2, vss), vdd / 2, v_smooth);
        bit1 = bit_of(V(fine1, vss), vdd / 2, v_smooth);
        bit0 = bit_of(V(fine0, vss), vdd / 2, v_smooth);
        fine = 128 * bit7 + 64 * bit6 + 32 * bit5 + 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;

        // Tuning law, each fine bit with its own step from code 128
        freq = (f_center + fine_w7 * (bit7 - 1) + fine_w6 * bit6 + fine_w5 * bit5 + fine_w4 * bit4
                + fine_w3 * bit3 + fine_w2 * bit2 + fine_w1 * bit1 + fine_w0 * bit0
                + k_fine2 * (fine - 128) * (fine - 128))
             * pow(1 + band_ratio, band - band_center);

        // Phase integration
        // The source is off and the node is grounded in the operating point, so
        // that every run starts at zero phase instead of a floating node.
        running = ($abstime > 0) ? 1.0 : 0.0;
        I(drift) <+ 1e-9 * ddt(V(drift)) - 1e-9 * running * (freq - f_center)
                  + (1.0 - running) * V(drift);
        phase = f_center * $abstime + V(drift) + phase0;

        // Output waveform
        // The slope of tanh sets 10 to 90 % edges of t_edge at the threshold
        // cos(pi * duty), where the sine spends the fraction duty above it.
        sine = sin(`M_TWO_PI * phase);
        sharpness = 2.2 / (t_edge * `M_TWO_PI * freq * sin(`M_PI * duty));
        level = 0.5 * (1.0 + tanh(sharpness * (sine - cos(`M_PI * duty))));
        I(ckv, vss) <+ (V(ckv, vss) - level * V(vdda, vss)) / r_out;

        // Fine steps just before each threshold crossing
        // Bridges downstream sample ckv at accepted time points only, so the
        // step is bounded to edge_step over the last 1/40 of a period before
        // each crossing, and elsewhere to 1/50 of the present period, which
        // can't jump that window at any code.
        // ngspice applies the bound to the step that reached the point, so a
        // bound that shrinks towards the crossing would stall the run.
        cycle = phase - floor(phase);
        rise = 0.25 - duty / 2;
        fall = 0.25 + duty / 2;
        if (cycle < rise)
            ahead = rise - cycle;
        else if (cycle < fall)
            ahead = fall - cycle;
        else
            ahead = 1 + rise - cycle;
        if (ahead < 0.025)
            $bound_step(edge_step);
        else
            $bound_step(1 / (50 * freq));
    end
endmodule

// ============================================================================
// Edge guard
// ============================================================================

// Bridges on a transistor clock see an edge only at accepted time points, so
// the guard bounds the step while its node is in transit. It draws no current.
module edge_guard(node, vss);
    inout node, vss;
    electrical node, vss;

    parameter real vdd       = 1.2     from (0:inf);
    parameter real margin    = 0.02    from (0:0.5);
    parameter real edge_step = 2.5e-12 from (0:inf);

    analog begin
        I(node, vss) <+ 0.0;
        if (V(node, vss) > margin * vdd && V(node, vss) < (1.0 - margin) * vdd)
            $bound_step(edge_step);
    end
endmodule
