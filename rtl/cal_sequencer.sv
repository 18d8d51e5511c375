// This sequencer powers up the mixer's analog blocks in a fixed order when en
// rises (bias core, wake bleed, tail, bleed release, LO buffer), then runs a
// 6-bit successive-approximation search on the offset DAC of every channel at
// once, MSB first and with one shared strobe, and raises ready. A falling en
// clears ready at once and runs the wake steps backwards on the still-running
// clock, which is gated outside by en or active, and ends with trim at
// mid-scale and every enable low. The en synchroniser is held clear while that
// gate is closed, so the first clock edges after en opens it, a shortened one
// included, move only the synchroniser.

`timescale 1ns / 1ps

package cal_sequencer_pkg;

    typedef enum logic [2:0] {
        IDLE,
        WAKE,
        SEARCH,
        DONE,
        SHUTDOWN
    } state_t;

endpackage

module cal_sequencer
    import cal_sequencer_pkg::*;
#(
    parameter int CHANNELS = 1
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  en,
    input  logic [CHANNELS-1:0]   decision,
    output logic                  en_bias,
    output logic                  en_bleed,
    output logic                  en_tail,
    output logic                  en_lo,
    output logic                  strobe,
    output logic                  ready,
    output logic                  active,
    output logic [6*CHANNELS-1:0] trim
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    // Bit indices of trim are cast to trim's own index width, because a 32-bit
    // index costs about a dozen more cells in synthesis.
    localparam int TRIM_INDEX_BITS = $clog2(6 * CHANNELS);

    // wake steps, cycles after active rises
    localparam logic [4:0] WAKE_BLEED_ON = 5'd6;
    localparam logic [4:0] WAKE_TAIL_ON = 5'd7;
    localparam logic [4:0] WAKE_BLEED_OFF = 5'd11;
    localparam logic [4:0] WAKE_LO_ON = 5'd12;
    localparam logic [4:0] WAKE_SEARCH = 5'd16;

    // power-down steps, cycles after en_lo falls
    localparam logic [4:0] DOWN_BLEED_ON = 5'd1;
    localparam logic [4:0] DOWN_TAIL_OFF = 5'd2;
    localparam logic [4:0] DOWN_BIAS_OFF = 5'd4;
    localparam logic [4:0] DOWN_IDLE = 5'd5;

    state_t     state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [1:0] phase;
    logic       en_meta;
    logic       en_sync;
    logic       ready_meta;
    logic       ready_reg;
    logic       sync_clear_n;
    logic       ready_clear_n;

    // The synchroniser's clear is combinational on purpose. It acts only while
    // the clock gate is closed (en and active low), when no edge can reach the
    // flops. A glitch where en and active cross just after an edge clears the
    // synchroniser early, which at worst delays the next wake by a cycle.
    assign sync_clear_n = rst_n & (en | active);

    // en synchroniser
    always_ff @(posedge clk or negedge sync_clear_n) begin
        if (!sync_clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // en low clears ready at once, and ready sets again only on the second
    // edge after en returns. A short en glitch that the synchroniser caught
    // would otherwise raise ready for up to two cycles ahead of the power-down
    // it starts. ready feeds only the pin, so its clear may act between edges.
    assign ready_clear_n = rst_n & en;

    always_ff @(posedge clk or negedge ready_clear_n) begin
        if (!ready_clear_n) begin
            ready_meta <= 1'b0;
            ready_reg <= 1'b0;
        end else begin
            ready_meta <= 1'b1;
            ready_reg <= ready_meta && en_sync && state == DONE;
        end
    end

    // the raw en also gates ready, so it falls without the clear's delay
    assign ready = ready_reg & en;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            bit_index <= '0;
            phase <= '0;
            en_bias <= 1'b0;
            en_bleed <= 1'b0;
            en_tail <= 1'b0;
            en_lo <= 1'b0;
            strobe <= 1'b0;
            active <= 1'b0;
            trim <= {CHANNELS{MID_SCALE}};
        end else if (!en_sync && state != IDLE && state != SHUTDOWN) begin
            // abort, LO buffer off first
            state <= SHUTDOWN;
            count <= 5'd1;
            en_lo <= 1'b0;
            strobe <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (en_sync) begin
                        state <= WAKE;
                        count <= 5'd1;
                        active <= 1'b1;
                        en_bias <= 1'b1;
                    end
                end

                WAKE: begin
                    count <= count + 5'd1;
                    if (count == WAKE_BLEED_ON) en_bleed <= 1'b1;
                    if (count == WAKE_TAIL_ON) en_tail <= 1'b1;
                    if (count == WAKE_BLEED_OFF) en_bleed <= 1'b0;
                    if (count == WAKE_LO_ON) en_lo <= 1'b1;
                    if (count == WAKE_SEARCH) begin
                        state <= SEARCH;
                        bit_index <= 3'd5;
                        phase <= 2'd0;
                        trim <= {CHANNELS{MID_SCALE}};
                    end
                end

                // trial, strobe, decide
                SEARCH: begin
                    case (phase)
                        2'd0: phase <= 2'd1;
                        2'd1: begin
                            phase <= 2'd2;
                            strobe <= 1'b1;
                        end
                        default: begin
                            phase <= 2'd0;
                            strobe <= 1'b0;
                            // channel 0 in the low bits of trim
                            for (int channel = 0; channel < CHANNELS; channel++)
                                trim[TRIM_INDEX_BITS'(6 * channel + bit_index)] <= decision[channel];
                            if (bit_index == 3'd0) begin
                                state <= DONE;
                            end else begin
                                for (int channel = 0; channel < CHANNELS; channel++)
                                    trim[TRIM_INDEX_BITS'(6 * channel + bit_index - 1)] <= 1'b1;
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                    endcase
                end

                // held until en falls
                DONE: ;

                SHUTDOWN: begin
                    count <= count + 5'd1;
                    if (count == DOWN_BLEED_ON) en_bleed <= 1'b1;
                    if (count == DOWN_TAIL_OFF) en_tail <= 1'b0;
                    if (count == DOWN_BIAS_OFF) begin
                        en_bias <= 1'b0;
                        en_bleed <= 1'b0;
                        trim <= {CHANNELS{MID_SCALE}};
                    end
                    if (count == DOWN_IDLE) begin
                        state <= IDLE;
                        active <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
