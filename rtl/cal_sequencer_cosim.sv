// Packed ports for d_cosim, which maps the first node of each vector to its MSB

`timescale 1ns / 1ps

module cal_sequencer_cosim (
    input  wire [3:0]  pins_in,
    output wire [12:0] pins_out
);

    cal_sequencer sequencer (
        .clk     (pins_in[3]),
        .rst_n   (pins_in[2]),
        .en      (pins_in[1]),
        .decision(pins_in[0]),
        .en_bias (pins_out[12]),
        .en_bleed(pins_out[11]),
        .en_tail (pins_out[10]),
        .en_lo   (pins_out[9]),
        .strobe  (pins_out[8]),
        .ready   (pins_out[7]),
        .active  (pins_out[6]),
        .trim    (pins_out[5:0])
    );

endmodule
