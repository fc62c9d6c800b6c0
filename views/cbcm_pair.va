// cbcm_pair behavioural model

`include "disciplines.vams"

module cbcm_pair(VDD_REF, VDD_DUT, VDDH, VDDL, VSS, PHP_L, PHN_L, DUT, REF);
    inout VDD_REF, VDD_DUT, VDDH, VDDL, VSS, PHP_L, PHN_L, DUT, REF;
    electrical VDD_REF, VDD_DUT, VDDH, VDDL, VSS, PHP_L, PHN_L, DUT, REF;

    // Defaults at tt, 27 C, 3.3 V
    // C_eff of each branch is its supply current over Vdd f in the extracted pair without a DUT,
    // and the on-resistances are the sizing file's predictions (obelisk-gauge netlist --model-point).
    parameter real c_eff_ref = 1.31393e-15 from (0:inf);
    parameter real c_eff_dut = 1.31202e-15 from (0:inf);
    parameter real r_on_p = 17296.5 from (0:inf);
    parameter real r_on_n = 5258.99 from (0:inf);
    parameter real v_switch = 0.9 from (0:inf);

    // Turn each switch on over v_switch +/- v_width with a cubic step that is flat outside the band,
    // so an off switch leaves g_off alone. At 0.2 V a 2 ns input edge crosses the band in about 0.45 ns,
    // nine of the benches' 0.05 ns steps, and Newton meets no jump in conductance.
    parameter real v_width = 0.2 from (0:inf);
    parameter real g_off = 1e-12 from [0:inf);

    real charge, discharge, g_p, g_n;

    analog function real smooth_step;
        input x;
        real x, u;
        begin
            u = min(max(0.5 * (x + 1), 0), 1);
            smooth_step = u * u * (3 - 2 * u);
        end
    endfunction

    analog begin
        // Switch each branch node from the phases
        charge = smooth_step((V(PHP_L, VSS) - v_switch) / v_width);
        discharge = smooth_step((V(PHN_L, VSS) - v_switch) / v_width);
        g_p = charge / r_on_p + g_off;
        g_n = discharge / r_on_n + g_off;

        // Reference branch
        I(VDD_REF, REF) <+ g_p * V(VDD_REF, REF);
        I(REF, VSS) <+ g_n * V(REF, VSS) + ddt(c_eff_ref * V(REF, VSS));

        // DUT branch
        I(VDD_DUT, DUT) <+ g_p * V(VDD_DUT, DUT);
        I(DUT, VSS) <+ g_n * V(DUT, VSS) + ddt(c_eff_dut * V(DUT, VSS));

        // VDDH and VDDL draw no current here; the level shifters and gate drivers are not modelled.
    end
endmodule
