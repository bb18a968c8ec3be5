// KUSMO reference model

`include "disciplines.vams"
`include "constants.vams"

module kusmo(VDD, VSS, VREF, LVL5, LVL4, LVL3, LVL2, LVL1, LVL0, SLP3, SLP2, SLP1, SLP0);
    inout VDD, VSS, VREF;
    input LVL5, LVL4, LVL3, LVL2, LVL1, LVL0, SLP3, SLP2, SLP1, SLP0;
    electrical VDD, VSS, VREF, LVL5, LVL4, LVL3, LVL2, LVL1, LVL0, SLP3, SLP2, SLP1, SLP0;

    // Every temperature polynomial is in x = (T - t_ref) / 100 K. The defaults
    // are the typical fit of an earlier version and do not describe this circuit.
    // Take a card from the model testbench at your corner.
    parameter real t_ref = 27.0;

    // core output V_C at the nominal slope code
    parameter real vc_0 = 0.821392;
    parameter real vc_1 = -0.00178167;
    parameter real vc_2 = -0.00100993;
    parameter real vc_3 = -0.00445882;
    parameter real vc_4 = -0.00225821;
    parameter real vc_5 = 0.00103433;
    parameter real vc_6 = 0.00590392;

    // difference current dI = I_P - I_D into the slope string
    parameter real di_0 = 5.86667e-08;
    parameter real di_1 = 2.65508e-07;
    parameter real di_2 = 1.9392e-09;
    parameter real di_3 = -5.65118e-09;
    parameter real di_4 = -4.5807e-09;

    // slope string unit R_s
    parameter real rs_0 = 8607.56 from (0:inf);
    parameter real rs_1 = 0.0469192;
    parameter real rs_2 = 0.0191338;
    parameter integer slope_nominal = 8 from [0:15];

    // output conductance of the dI sources at the string's top
    parameter real go_0 = 1.73816e-07;
    parameter real go_1 = -5.61423e-08;
    parameter real go_2 = 1.49031e-08;

    // level string: R_0 below tap 0, R_u a step, R_tot in all, in units
    parameter real r_0 = 468.002 from (0:inf);
    parameter real r_u = 1 from (0:inf);
    parameter real r_tot = 825.001 from (0:inf);

    // buffer offset VREF - V_L at the tap voltage vl_0, and its change a volt of V_L
    parameter real os_0 = -0.0012425;
    parameter real os_1 = 0.000766571;
    parameter real os_2 = 6.75653e-05;
    parameter real gb_0 = -0.0101754;
    parameter real gb_1 = -0.00305007;
    parameter real gb_2 = -0.00571962;
    parameter real vl_0 = 0.497814;

    real x, v_half, v_core_nominal, delta_i, r_s, g_o, v_fb, delta_i_code, v_core, tap_ratio, v_level, offset;
    integer level, slope;

    analog begin
        x = ($temperature - `P_CELSIUS0 - t_ref) / 100.0;

        // codes, each pin read against half the supply
        v_half = V(VDD, VSS) / 2.0;
        level = 0;
        if (V(LVL5, VSS) > v_half) level = level + 32;
        if (V(LVL4, VSS) > v_half) level = level + 16;
        if (V(LVL3, VSS) > v_half) level = level + 8;
        if (V(LVL2, VSS) > v_half) level = level + 4;
        if (V(LVL1, VSS) > v_half) level = level + 2;
        if (V(LVL0, VSS) > v_half) level = level + 1;
        slope = 0;
        if (V(SLP3, VSS) > v_half) slope = slope + 8;
        if (V(SLP2, VSS) > v_half) slope = slope + 4;
        if (V(SLP1, VSS) > v_half) slope = slope + 2;
        if (V(SLP0, VSS) > v_half) slope = slope + 1;

        // core output at the nominal slope code, and the string's terms
        v_core_nominal = vc_0 + x * (vc_1 + x * (vc_2 + x * (vc_3 + x * (vc_4 + x * (vc_5 + x * vc_6)))));
        delta_i = di_0 + x * (di_1 + x * (di_2 + x * (di_3 + x * di_4)));
        r_s = rs_0 * (1.0 + x * (rs_1 + x * rs_2));
        g_o = go_0 + x * (go_1 + x * go_2);

        // The ADA holds FB at its nominal level. Another code moves the
        // string's top by (k_nom - k_s) R_s dI, which the sources' output
        // conductance turns into a change of dI.
        v_fb = v_core_nominal + slope_nominal * r_s * delta_i;
        delta_i_code = delta_i * (1.0 - g_o * r_s * (slope_nominal - slope));
        v_core = v_fb - slope * r_s * delta_i_code;

        // V_L = V_C (R_0 + k_l R_u) / R_tot, then the buffer
        tap_ratio = (r_0 + level * r_u) / r_tot;
        v_level = v_core * tap_ratio;
        offset = os_0 + x * (os_1 + x * os_2) + (gb_0 + x * (gb_1 + x * gb_2)) * (v_level - vl_0);
        V(VREF, VSS) <+ v_level + offset;
    end
endmodule
