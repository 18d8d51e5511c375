// Behavioural IF offset, offset DAC and comparator of the mixer, as the sequencer sees them

`timescale 1ns / 1ps

module mixer_offset_model #(
    parameter int  HALF_CODE_UV = 750,
    parameter real LATCH_DELAY = 1.0,
    parameter real SETTLE_TIME = 30.0
) (
    input  logic       en_bias,
    input  logic       en_bleed,
    input  logic       en_tail,
    input  logic       en_lo,
    input  logic       strobe,
    input  logic [5:0] trim,
    input  int         offset_uv,
    output logic       decision
);

    logic running;
    real  steady_since = 0.0;

    assign running = en_bias & en_tail & en_lo & !en_bleed;

    // IF difference (if_p minus if_n) in uV. A set bit k sinks 2^k units from
    // if_p and a clear one from if_n, so one code moves the difference by two
    // units and mid-scale (31.5) leaves the raw offset.
    function automatic int difference_uv(input int offset, input logic [5:0] code);
        int difference;

        difference = offset;
        for (int index = 0; index < 6; index++)
            difference += code[index] ? -(HALF_CODE_UV << index) : (HALF_CODE_UV << index);
        return difference;
    endfunction

    always @(trim or running) steady_since = $realtime;

    initial decision = 1'b0;

    // The decision is unknown unless the blocks run and trim has settled, so a
    // search that strobes too early or with the LO off puts x into trim.
    always @(posedge strobe) begin
        #(LATCH_DELAY);
        if (running !== 1'b1 || $isunknown(trim)
            || $realtime - steady_since < SETTLE_TIME + LATCH_DELAY)
            decision = 1'bx;
        else
            decision = difference_uv(offset_uv, trim) > 0;
    end

endmodule
