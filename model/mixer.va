// Behavioural model of the umbramix-wake Gilbert mixer, pins to pins
`include "constants.vams"
`include "disciplines.vams"

module umbramix_mixer(rf_p, rf_n, lo_p, lo_n, if_p, if_n);
    inout rf_p, rf_n, lo_p, lo_n, if_p, if_n;
    electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n;
    electrical mid_p, mid_n, base_p, base_n, junction, col_p, col_n, out_p, out_n, clamp;

    // RF input network, one side of the differential input
    parameter real r_series = 0.5 from (0:inf);
    parameter real c_couple = 3.7e-12 from (0:inf);
    parameter real r_term = 50.0 from (0:inf);
    parameter real c_term = 0.0 from [0:inf);

    // degenerated RF pair
    parameter real i_tail = 4e-3 from (0:inf);
    parameter real r_emitter = 35.0 from [0:inf);
    parameter real v_junction = 25.85e-3 from (0:inf);

    // quad emitter node
    parameter real c_quad = 10e-15 from [0:inf);

    // IF load, one side
    parameter real r_out = 540.0 from (0:inf);
    parameter real c_out = 50e-15 from [0:inf);
    parameter real v_common = 2.2;

    // IF clamp
    parameter real clamp_is = 1e-16 from (0:inf);
    parameter real clamp_n = 1.0 from (0:inf);
    parameter real clamp_rs = 1.0 from (0:inf);

    // residual offset after calibration, at the IF pins
    parameter real v_offset = 0.0;

    real v_pair, i_pair, g_quad, i_quad_p, i_quad_n, switching, v_clamp;

    analog begin
        // coupling capacitor and termination to the pair's bases
        I(rf_p, mid_p) <+ V(rf_p, mid_p) / r_series;
        I(rf_n, mid_n) <+ V(rf_n, mid_n) / r_series;
        I(mid_p, base_p) <+ c_couple * ddt(V(mid_p, base_p));
        I(mid_n, base_n) <+ c_couple * ddt(V(mid_n, base_n));
        I(base_p) <+ V(base_p) / r_term + c_term * ddt(V(base_p));
        I(base_n) <+ V(base_n) / r_term + c_term * ddt(V(base_n));

        // V_d = v_pair + r_emitter * I_T * tanh(v_pair / 2 V_J), solved on the junction node
        v_pair = V(junction);
        i_pair = i_tail * tanh(v_pair / (2 * v_junction));
        I(junction) <+ v_pair + r_emitter * i_pair - V(base_p, base_n);

        // pair current into the quad emitters, shunted by the extracted capacitance
        g_quad = i_tail / 2 / $vt;
        I(col_p) <+ i_pair / 2 + g_quad * V(col_p) + c_quad * ddt(V(col_p));
        I(col_n) <+ -i_pair / 2 + g_quad * V(col_n) + c_quad * ddt(V(col_n));
        i_quad_p = -g_quad * V(col_p);
        i_quad_n = -g_quad * V(col_n);

        // quad steering by the LO at its bases
        switching = tanh(V(lo_p, lo_n) / (2 * $vt));

        // IF load
        I(out_p) <+ (V(out_p) - v_common) / r_out + c_out * ddt(V(out_p))
            + (i_quad_p * (1 + switching) + i_quad_n * (1 - switching)) / 2;
        I(out_n) <+ (V(out_n) - v_common) / r_out + c_out * ddt(V(out_n))
            + (i_quad_p * (1 - switching) + i_quad_n * (1 + switching)) / 2;

        // clamp across the IF outputs
        v_clamp = V(clamp, if_n);
        I(if_p, clamp) <+ V(if_p, clamp) / clamp_rs;
        I(clamp, if_n) <+ clamp_is * (limexp(v_clamp / (clamp_n * $vt)) - limexp(-v_clamp / (clamp_n * $vt)));

        // residual offset
        V(if_p, out_p) <+ v_offset / 2;
        V(if_n, out_n) <+ -v_offset / 2;
    end
endmodule
