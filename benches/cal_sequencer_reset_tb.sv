// Reset testbench of the calibration sequencer, from unknown and random flop states

`timescale 1ns / 1ps

module cal_sequencer_reset_tb #(
    parameter int CHANNELS = 1
);

    localparam int CASES = 64;
    localparam real HALF_PERIOD = 10.0;
    localparam int TRIM_BITS = 6 * CHANNELS;

    logic                 clk = 1'b0;
    logic                 rst_n;
    logic                 en = 1'b0;
    logic [CHANNELS-1:0]  decision = '0;
    logic                 gated_clk;
    logic                 en_bias, en_bleed, en_tail, en_lo, strobe, ready, active;
    logic [TRIM_BITS-1:0] trim;

    int unsigned seed = 1;
    int unknowns = 0;
    int reset_errors = 0;
    int shutdown_errors = 0;
    int wake_errors = 0;

    // clock gate of the macro, a kit and2 fed by en or active
    assign gated_clk = clk & (en | active);

    cal_sequencer #(.CHANNELS(CHANNELS)) dut (
        .clk(gated_clk),
        .rst_n,
        .en,
        .decision,
        .en_bias,
        .en_bleed,
        .en_tail,
        .en_lo,
        .strobe,
        .ready,
        .active,
        .trim
    );

    always #(HALF_PERIOD) clk = ~clk;

    function automatic logic [TRIM_BITS+6:0] outputs();
        return {en_bias, en_bleed, en_tail, en_lo, strobe, ready, active, trim};
    endfunction

    task automatic check_known(input string where);
        logic [TRIM_BITS+6:0] sampled;

        sampled = outputs();
        if ($isunknown(sampled)) begin
            unknowns++;
            $display("unknown outputs %b %s at %0t", sampled, where, $time);
        end
    endtask

    task automatic check_idle(input string where);
        check_known(where);
        if ({en_bias, en_bleed, en_tail, en_lo, strobe, ready, active} !== 7'b0
            || trim !== {CHANNELS{6'b100000}}) begin
            reset_errors++;
            $display("not idle %b %s at %0t", outputs(), where, $time);
        end
    endtask

    // power-up with every flop at a random value
    task automatic scramble();
        dut.state = cal_sequencer_pkg::state_t'(3'($urandom(seed)));
        dut.count = 5'($urandom(seed));
        dut.bit_index = 3'($urandom(seed));
        dut.phase = 2'($urandom(seed));
        dut.en_meta = 1'($urandom(seed));
        dut.en_sync = 1'($urandom(seed));
        dut.ready_reg = 1'($urandom(seed));
        dut.en_bias = 1'($urandom(seed));
        dut.en_bleed = 1'($urandom(seed));
        dut.en_tail = 1'($urandom(seed));
        dut.en_lo = 1'($urandom(seed));
        dut.strobe = 1'($urandom(seed));
        dut.active = 1'($urandom(seed));
        dut.trim = TRIM_BITS'($urandom(seed));
    endtask

    // wake, search and power-down, with en dropped at cycle drop_at (0 runs to ready)
    task automatic run_once(input int drop_at);
        int cycles;
        bit tail_seen;
        bit bleed_seen;

        cycles = 0;
        tail_seen = 0;
        bleed_seen = 0;
        @(negedge clk) en = 1'b1;
        while (!(ready === 1'b1) && cycles < 60 && !(drop_at > 0 && cycles == drop_at)) begin
            @(negedge clk);
            cycles++;
            decision = CHANNELS'($urandom(seed));
            check_known("during wake");
            if (en_bleed === 1'b1) bleed_seen = 1;
            if (en_tail === 1'b1 && !tail_seen) begin
                tail_seen = 1;
                if (!bleed_seen) begin
                    wake_errors++;
                    $display("tail on before bleed at %0t", $time);
                end
            end
        end
        if (drop_at == 0 && ready !== 1'b1) begin
            wake_errors++;
            $display("no ready after %0d cycles at %0t", cycles, $time);
        end

        en = 1'b0;
        repeat (12) begin
            @(negedge clk);
            check_known("during power-down");
        end
        if ({en_bias, en_bleed, en_tail, en_lo, active, ready} !== 6'b0) begin
            shutdown_errors++;
            $display("still on %b twelve cycles after en fell at %0t", outputs(), $time);
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));

        for (int index = 0; index < CASES; index++) begin
            // supplies rising, reset held low, en low
            rst_n = 1'bx;
            en = 1'b0;
            if (index > 0) scramble();
            #1 rst_n = 1'b0;
            #100 check_idle("under reset");

            rst_n = 1'b1;
            repeat (10) @(negedge clk);
            check_idle("after reset with en low");

            run_once(index % 2 ? 1 + int'($urandom(seed) % 45) : 0);
            check_idle("after power-down");
        end

        $display("unknowns = %0d", unknowns);
        $display("reset_errors = %0d", reset_errors);
        $display("wake_errors = %0d", wake_errors);
        $display("shutdown_errors = %0d", shutdown_errors);
        $display("reset test finished, %0d cases", CASES);
        $finish;
    end

endmodule
