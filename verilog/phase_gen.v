// Phase generator of the tester pattern
`timescale 1ps/1ps
`include "phase_timing.vh"

module phase_gen (
    output wire php,
    output wire phn
);
    reg clock;
    wire clockp;
    wire clockn;
    reg php_late;
    reg phn_late;

    // Run the clock, low until its first rise
    initial begin
        clock = 1'b0;
        #(`PHASE_CLOCK_FIRST_RISE_PS);
        forever begin
            clock = 1'b1;
            #(`PHASE_CLOCK_HIGH_PS);
            clock = 1'b0;
            #(`PHASE_CLOCK_LOW_PS);
        end
    end

    // Buffer and invert the clock
    buf #(`PHASE_GATE_PS) clock_buffer (clockp, clock);
    not #(`PHASE_GATE_PS) clock_inverter (clockn, clock);

    // Cross-couple the phases
    nor #(`PHASE_GATE_PS) php_gate (php, clockp, phn_late);
    nor #(`PHASE_GATE_PS) phn_gate (phn, clockn, php_late);

    // Start the delay lines at the clock-low state, php high and phn low.
    // From x, php would stay x until phn's first 0 had come through the gap delay.
    initial begin
        php_late = 1'b1;
        phn_late = 1'b0;
    end

    // Delay each phase by the gap, passing every edge
    always @(php) php_late <= #(`PHASE_GAP_DELAY_PS) php;
    always @(phn) phn_late <= #(`PHASE_GAP_DELAY_PS) phn;
endmodule
