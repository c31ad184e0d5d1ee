// Meanta behavioural model

`include "disciplines.vams"

// Fraction of a code pin that is asserted, smooth so that the model stays continuous
`define asserted(pin) (0.5 * (1 + tanh((V(pin, vss) - v_logic) / v_edge)))

module meanta_dac(out, vss, d7, d6, d5, d4, d3, d2, d1, d0);
    inout out, vss;
    input d7, d6, d5, d4, d3, d2, d1, d0;
    electrical out, vss, d7, d6, d5, d4, d3, d2, d1, d0;

    // Bit-group currents at v_ref, from the array's block run at the trim code's reference current
    parameter real i0 = 31.4e-9 from [0:inf);
    parameter real i1 = 62.7e-9 from [0:inf);
    parameter real i2 = 125.5e-9 from [0:inf);
    parameter real i3 = 251.0e-9 from [0:inf);
    parameter real i4 = 502.0e-9 from [0:inf);
    parameter real i5 = 1.004e-6 from [0:inf);
    parameter real i6 = 2.008e-6 from [0:inf);
    parameter real i7 = 4.016e-6 from [0:inf);

    // Leakage of the off switches, at every code
    parameter real i_zero = 0;

    // Output voltage of the block run, relative output conductance and compliance knee
    parameter real v_ref = 0.9 from (0:inf);
    parameter real g_rel = 0 from [0:inf);
    parameter real v_knee = 0.1 from (0:inf);

    // Code pins: threshold and the width of the transition
    parameter real v_logic = 0.9 from (0:inf);
    parameter real v_edge = 0.01 from (0:inf);

    real selected, slope, knee;

    analog begin
        selected = i0 * `asserted(d0) + i1 * `asserted(d1) + i2 * `asserted(d2) + i3 * `asserted(d3)
                 + i4 * `asserted(d4) + i5 * `asserted(d5) + i6 * `asserted(d6) + i7 * `asserted(d7);
        slope = 1 + g_rel * (V(out, vss) - v_ref);
        knee = tanh(V(out, vss) / v_knee) / tanh(v_ref / v_knee);
        I(out, vss) <+ (i_zero + selected) * slope * knee;
    end
endmodule
