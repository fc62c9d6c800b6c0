// Test case: the good timing with PHASE_GAP_DELAY_PS 1 ps short, so both gaps are 15999 ps
`define PHASE_CLOCK_HIGH_PS 52631
`define PHASE_CLOCK_LOW_PS 52632
`define PHASE_CLOCK_FIRST_RISE_PS 43432
`define PHASE_GATE_PS 100
`define PHASE_GAP_DELAY_PS 15899
`define SIZING_PERIOD_PS 105263
`define SIZING_GAP_PS 16000
