// Phase timing check of phase_gen
`timescale 1ps/1ps
`include "phase_timing.vh"

module phase_gen_tb;
    localparam integer SKIP_PERIODS = 2;
    localparam integer MEASURE_PERIODS = 6;
    // Check levels from three gate delays on; the outputs leave x at two
    localparam time START_UP = 3 * `PHASE_GATE_PS;
    localparam time START = SKIP_PERIODS * `SIZING_PERIOD_PS;
    localparam time STOP = (SKIP_PERIODS + MEASURE_PERIODS) * `SIZING_PERIOD_PS;

    wire php;
    wire phn;
    reg php_was;
    reg phn_was;
    time php_rise = 0;
    time php_fall = 0;
    time phn_rise = 0;
    time phn_fall = 0;
    integer php_rises = 0;
    integer php_falls = 0;
    integer phn_rises = 0;
    integer phn_falls = 0;
    integer errors = 0;

    phase_gen generator (.php(php), .phn(phn));

    function automatic bit measuring();
        return $time >= START && $time < STOP;
    endfunction

    // Compare one figure with the sizing file's
    task automatic check(input string name, input time measured, input time expected);
        if (measured == expected) begin
            $display("phase check: %0s %0d ps, expected %0d ps", name, measured, expected);
        end else begin
            $display("phase check: error: %0s %0d ps at %0d ps, expected %0d ps",
                     name, measured, $time, expected);
            errors++;
        end
    endtask

    task automatic count(input string name, input integer seen);
        if (seen == MEASURE_PERIODS) begin
            $display("phase check: %0d %0s in %0d periods", seen, name, MEASURE_PERIODS);
        end else begin
            $display("phase check: error: %0d %0s in %0d periods, expected %0d",
                     seen, name, MEASURE_PERIODS, MEASURE_PERIODS);
            errors++;
        end
    endtask

    // Measure at the edges of php
    always @(php) begin
        if (php_was === 1'b0 && php === 1'b1) begin
            if (measuring()) begin
                php_rises++;
                check("gap phn_fall->php_rise", $time - phn_fall, `SIZING_GAP_PS);
                check("period php", $time - php_rise, `SIZING_PERIOD_PS);
            end
            php_rise = $time;
        end
        if (php_was === 1'b1 && php === 1'b0) begin
            if (measuring())
                php_falls++;
            php_fall = $time;
        end
        php_was = php;
    end

    // Measure at the edges of phn
    always @(phn) begin
        if (phn_was === 1'b0 && phn === 1'b1) begin
            if (measuring()) begin
                phn_rises++;
                check("gap php_fall->phn_rise", $time - php_fall, `SIZING_GAP_PS);
                check("period phn", $time - phn_rise, `SIZING_PERIOD_PS);
            end
            phn_rise = $time;
        end
        if (phn_was === 1'b1 && phn === 1'b0) begin
            if (measuring())
                phn_falls++;
            phn_fall = $time;
        end
        phn_was = phn;
    end

    // Check the levels at every change after start-up
    always @(php or phn) begin
        if ($time >= START_UP && ^{php, phn} === 1'bx) begin
            $display("phase check: error: php %b, phn %b at %0d ps", php, phn, $time);
            errors++;
        end
        if (php === 1'b1 && phn === 1'b1) begin
            $display("phase check: error: php and phn both high at %0d ps", $time);
            errors++;
        end
    end

    initial begin
        $display("phase check: skipping %0d periods, measuring %0d periods of %0d ps",
                 SKIP_PERIODS, MEASURE_PERIODS, `SIZING_PERIOD_PS);

        // Check that both phases have left x
        #(START_UP);
        if (^{php, phn} === 1'bx) begin
            $display("phase check: error: php %b, phn %b at %0d ps", php, phn, $time);
            errors++;
        end

        // Count the edges at the end of the last period
        #(STOP - START_UP);
        count("php rises", php_rises);
        count("php falls", php_falls);
        count("phn rises", phn_rises);
        count("phn falls", phn_falls);

        if (errors != 0)
            $fatal(1, "phase check: fail, %0d error(s)", errors);
        $display("phase check: pass");
        $finish(0);
    end
endmodule
