// Packed ports of the pair's sequencer for d_cosim, first node of each vector at its MSB

`timescale 1ns / 1ps

module cal_sequencer_iq_cosim (
    input  wire [4:0]  pins_in,
    output wire [18:0] pins_out
);

    // channel 0 is I
    cal_sequencer #(.CHANNELS(2)) sequencer (
        .clk     (pins_in[4]),
        .rst_n   (pins_in[3]),
        .en      (pins_in[2]),
        .decision({pins_in[0], pins_in[1]}),
        .en_bias (pins_out[18]),
        .en_bleed(pins_out[17]),
        .en_tail (pins_out[16]),
        .en_lo   (pins_out[15]),
        .strobe  (pins_out[14]),
        .ready   (pins_out[13]),
        .active  (pins_out[12]),
        .trim    ({pins_out[5:0], pins_out[11:6]})
    );

endmodule
