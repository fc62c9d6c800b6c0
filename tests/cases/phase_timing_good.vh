// Test case: a copy of the generated phase timing of build/design/cbcm_pair.json
`define PHASE_CLOCK_HIGH_PS 52631
`define PHASE_CLOCK_LOW_PS 52632
`define PHASE_CLOCK_FIRST_RISE_PS 43432
`define PHASE_GATE_PS 100
`define PHASE_GAP_DELAY_PS 15900
`define SIZING_PERIOD_PS 105263
`define SIZING_GAP_PS 16000
