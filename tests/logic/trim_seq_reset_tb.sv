// ---------------------------------------------------------------------------
// trim_seq_reset_tb.sv  unknown outputs of trim_seq around reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_seq_reset_tb;

    // Timing, the ring's period scaled to 1 us
    localparam time PERIOD = 1000;
    localparam time HIGH   = 110;
    localparam time LOW    = PERIOD - HIGH;
    localparam time MARGIN = 50;
    localparam time SAMPLE = 5;

    localparam logic [7:0] PTAT_CODE = 8'd155;
    localparam logic [7:0] CTAT_CODE = 8'd115;

    logic       por_b;
    logic       tick;
    logic [7:0] ptat;
    logic [7:0] ctat;
    wire        load;
    wire        ready;

    trim_seq dut (.por_b, .tick, .ptat, .ctat, .load, .ready);

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    // Counting starts once por_b is first asserted, and holds through every
    // later reset and release. Outputs are read at a fixed step and 1 ps
    // after each change, once the zero-delay RTL has settled, so a short x
    // between two samples counts too.
    bit counting = 0;
    int unknown_outputs = 0;
    int samples = 0;
    int reported = 0;

    function automatic bit unknown(logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic judge(string when);
        samples++;
        if (unknown(load) || unknown(ready)) begin
            unknown_outputs += unknown(load) + unknown(ready);
            if (reported < 10) begin
                $display("unknown output at %0t (%s): load %b ready %b, por_b %b tick %b ptat %b ctat %b",
                         $time, when, load, ready, por_b, tick, ptat, ctat);
                reported++;
            end
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        wait (por_b === 1'b0);
        #1 counting = 1;
    end

    always #SAMPLE if (counting) judge("step");
    always @(load, ready) if (counting) #0.001 judge("change");

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    int unsigned seed = 7;

    // The low six bits of each code go to the latches alone, so any value
    // is legal on them at any time.
    function automatic logic [5:0] any_bits();
        logic [5:0] bits;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            case ($urandom(seed) % 4)
                0: bits[bit_index] = 1'b0;
                1: bits[bit_index] = 1'b1;
                2: bits[bit_index] = 1'bx;
                default: bits[bit_index] = 1'bz;
            endcase
        return bits;
    endfunction

    task automatic word(input logic [7:0] ptat_code, input logic [7:0] ctat_code);
        ptat = {ptat_code[7:6], any_bits()};
        ctat = {ctat_code[7:6], any_bits()};
    endtask

    // One period from a falling edge of tick. The top bits may be unknown
    // while stage 1 is idle, and are known from MARGIN before the rising
    // edge until MARGIN after the falling one.
    task automatic period(input logic [7:0] ptat_code, input logic [7:0] ctat_code, input bit blur);
        #MARGIN;
        if (blur) begin
            ptat[7:6] = 2'bxz;
            ctat[7:6] = 2'bzx;
        end
        #(LOW - 2 * MARGIN);
        word(ptat_code, ctat_code);
        #MARGIN tick = 1'b1;
        #HIGH   tick = 1'b0;
    endtask

    // Reset with every other input unknown from 1 ns on, then floating,
    // then tick at the level it has at release and the word still unknown.
    task automatic reset(input logic tick_at_release, input time length);
        por_b = 1'b0;
        #1;
        tick  = 1'bx;
        ptat  = 'x;
        ctat  = 'z;
        #(length / 3 - 1);
        tick = 1'bz;
        ptat = 'z;
        ctat = 'x;
        #(length / 3);
        tick = tick_at_release;
        #(length / 3);
        por_b = 1'b1;
    endtask

    // After a release within stage 1, stage 1 ends as it would have.
    task automatic end_stage_one();
        #(HIGH / 2);
        word(PTAT_CODE, CTAT_CODE);
        #(HIGH / 2) tick = 1'b0;
    endtask

    initial begin
        // power-up before the por has asserted its output
        por_b = 1'bx;
        tick  = 1'bx;
        ptat  = 'x;
        ctat  = 'x;
        #20;

        // normal release in stage 1 with the trimmed word
        reset(1'b1, 300);
        end_stage_one();
        repeat (4) period(PTAT_CODE, CTAT_CODE, 1'b1);

        // a word below the floor, then the trimmed word
        repeat (2) period(8'd0, 8'd0, 1'b1);
        repeat (2) period(8'd63, CTAT_CODE, 1'b0);
        repeat (2) period(PTAT_CODE, CTAT_CODE, 1'b1);

        // reset within stage 1 while load is high
        #(LOW - MARGIN);
        tick = 1'b1;
        #(HIGH / 2);
        reset(1'b1, 600);
        end_stage_one();
        repeat (3) period(PTAT_CODE, CTAT_CODE, 1'b1);

        // release while tick is low, then zero words from reset on
        #(LOW / 2);
        reset(1'b0, 300);
        repeat (2) period(8'd0, 8'd0, 1'b1);
        repeat (3) period(PTAT_CODE, 8'd64, 1'b1);

        #PERIOD;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
