// ---------------------------------------------------------------------------
// trim_seq.sv  load sequencer of the trim latches
// ---------------------------------------------------------------------------

module trim_seq #(
    parameter int FLOOR_BITS = 2   // a code counts only with one of its top two bits set
) (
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
    assign word_valid = |ptat[7 -: FLOOR_BITS] & |ctat[7 -: FLOOR_BITS];

    // First period
    // por_b places the token in stage 1, so tick is normally high at release.
    // begun is set at the first end of stage 1, and the power-on default
    // thus holds until the next start of stage 1 whatever tick was at release.
    logic begun;
    always_ff @(negedge tick or negedge por_b)
        if (!por_b) begun <= 1'b0;
        else        begun <= 1'b1;

    // Load enable, taken at each start of stage 1
    logic enabled;
    always_ff @(posedge tick or negedge por_b)
        if (!por_b) enabled <= 1'b0;
        else        enabled <= begun & word_valid;

    // The latches follow the pins while stage 1 charges. word_valid stays in
    // the product, so a word that falls below the floor within stage 1 closes
    // the latches before it reaches them.
    assign load  = tick & enabled & word_valid;
    assign ready = enabled;

endmodule
