// ---------------------------------------------------------------------------
// trim_seq.sv  load sequencer of the trim latches
// ---------------------------------------------------------------------------

module trim_seq (
    input  logic       por_b,
    input  logic       tick,
    input  logic [7:0] ptat,
    input  logic [7:0] ctat,
    output logic       load,
    output logic       ready
);

    // Floor of the word
    // Each code must be at least 64. A word below that (all zeros while a
    // host is still in reset) would leave the ring without charging current,
    // and a stopped ring never starts stage 1 again to take a better word.
    logic word_valid;
    assign word_valid = (ptat[7] | ptat[6]) & (ctat[7] | ctat[6]);

    // Load enable, taken at each start of stage 1
    // por_b holds the token in stage 1, so tick is already high when it is
    // released, and the first rising edge comes one full period later. The
    // power-on default code therefore runs the whole first period. A second
    // flip-flop that waited for the first falling edge would not depend on
    // this, but its 0.43 nA of leakage does not fit the budget.
    logic enabled;
    always_ff @(posedge tick or negedge por_b)
        if (!por_b) enabled <= 1'b0;
        else        enabled <= word_valid;

    // The latches follow the pins while stage 1 charges, so the word must
    // stay static through stage 1. word_valid is repeated here so that a
    // word falling below the floor within stage 1 closes the latches, but
    // the pins reach the latches ahead of this gate, and bits that change
    // with the floor bits can still be taken.
    assign load  = tick & enabled & word_valid;
    assign ready = enabled;

endmodule
