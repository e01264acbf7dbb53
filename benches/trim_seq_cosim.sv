// ---------------------------------------------------------------------------
// trim_seq_cosim.sv  trim_seq with one input and one output vector
// ---------------------------------------------------------------------------

// d_cosim takes the ports in the order that Icarus lists them, so the bench
// sees one input vector and one output vector, most significant bit first.
// The timescale reaches trim_seq too, because it is compiled after this file.
`timescale 1ns / 1ps

module trim_seq_cosim (
    input  logic [17:0] inputs,    // por_b, tick, ptat[7:0], ctat[7:0]
    output logic [1:0]  outputs    // load, ready
);

    trim_seq sequencer (
        .por_b (inputs[17]),
        .tick  (inputs[16]),
        .ptat  (inputs[15:8]),
        .ctat  (inputs[7:0]),
        .load  (outputs[1]),
        .ready (outputs[0])
    );

endmodule
