// Self-checking testbench of the calibration sequencer around a model of the mixer's offset path

`timescale 1ns / 1ps

module cal_sequencer_tb #(
    parameter int CHANNELS = 1
);

    import cal_sequencer_pkg::*;

    localparam real PERIOD = 20.0;
    localparam real HALF_PERIOD = PERIOD / 2.0;
    localparam real SETTLE = 0.05;
    localparam int  READY_EDGES = 38;
    localparam int  DOWN_EDGES = 8;
    localparam int  HOLD_CYCLES = 4;
    localparam int  CODE_UV = 1500;
    localparam int  HALF_RANGE_UV = CODE_UV * 63 / 2;
    localparam logic [6*CHANNELS-1:0] MID_SCALE = {CHANNELS{6'b100000}};

    // states en can drop in: WAKE counts 1 to 16, SEARCH bits 5 to 0 in phases 0 to 2, DONE
    localparam int POINTS = 35;

    // bits of the sampled outputs
    localparam int BIAS = 5;
    localparam int BLEED = 4;
    localparam int TAIL = 3;
    localparam int LO = 2;
    localparam int STROBE = 1;
    localparam int ACTIVE = 0;

    logic                  clk = 1'b0;
    logic                  rst_n = 1'b0;
    logic                  en = 1'b0;
    logic                  gate_open;
    logic                  gated_clk;
    logic [CHANNELS-1:0]   decision;
    logic                  en_bias, en_bleed, en_tail, en_lo, strobe, ready, active;
    logic [6*CHANNELS-1:0] trim;
    int                    offset_uv [CHANNELS];
    int                    sweep_uv [$];

    int unsigned seed = 1;
    int  shown = 40;
    int  checks = 0;
    int  failures = 0;
    int  monitor_checks = 0;
    int  monitor_failures = 0;
    int  cases = 0;
    int  group_checks;
    int  group_failures;
    int  clock_edges = 0;
    int  gate_edges = 0;
    int  wake_clock_edges = 0;
    int  wake_gate_edges = 0;
    bit  covered [2][POINTS];

    // clock gate of the macro, a kit and2 fed by en or active
    assign gate_open = en | active;
    assign gated_clk = clk & gate_open;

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

    // one offset path per channel, each deciding from its own trim and offset
    for (genvar channel = 0; channel < CHANNELS; channel++) begin : channels
        mixer_offset_model #(.HALF_CODE_UV(CODE_UV / 2)) mixer (
            .en_bias,
            .en_bleed,
            .en_tail,
            .en_lo,
            .strobe,
            .trim(trim[6 * channel +: 6]),
            .offset_uv(offset_uv[channel]),
            .decision(decision[channel])
        );
    end

    always #(HALF_PERIOD) clk = ~clk;

    always @(posedge clk) clock_edges++;
    always @(posedge gated_clk) gate_edges++;

    // checks and their tally

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= shown) $display("FAIL %s at %0t", what, $realtime);
        end
    endtask

    task automatic monitor_check(input bit passed, input string what);
        monitor_checks++;
        if (!passed) monitor_failures++;
        check(passed, what);
    endtask

    task automatic begin_group();
        group_checks = checks - monitor_checks;
        group_failures = failures - monitor_failures;
    endtask

    task automatic end_group(input string name);
        $display("%s: %0d checks, %0d failed", name, checks - monitor_checks - group_checks,
                 failures - monitor_failures - group_failures);
    endtask

    function automatic logic [5:0] sampled();
        return {en_bias, en_bleed, en_tail, en_lo, strobe, active};
    endfunction

    // The search keeps a bit while the comparator reads the IF difference
    // above its trip point, so it ends on the largest code that still leaves
    // the difference positive, between zero and one code above the trip point.
    // Below the DAC's range that is code 0, above it code 63.
    function automatic logic [5:0] expected_code(input int offset);
        for (int code = 63; code > 0; code--)
            if (channels[0].mixer.difference_uv(offset, 6'(code)) > 0) return 6'(code);
        return 6'd0;
    endfunction

    function automatic logic [6*CHANNELS-1:0] expected_trim();
        logic [6*CHANNELS-1:0] expected;

        for (int channel = 0; channel < CHANNELS; channel++)
            expected[6 * channel +: 6] = expected_code(offset_uv[channel]);
        return expected;
    endfunction

    function automatic int random_offset_uv();
        return int'($urandom(seed) % 120001) - 60000;
    endfunction

    task automatic random_offsets();
        for (int channel = 0; channel < CHANNELS; channel++)
            offset_uv[channel] = random_offset_uv();
    endtask

    // codes of a trim word, channel 0 first
    function automatic string codes(input logic [6*CHANNELS-1:0] word);
        string text;

        text = $sformatf("%0d", word[5:0]);
        for (int channel = 1; channel < CHANNELS; channel++)
            text = $sformatf("%s/%0d", text, word[6 * channel +: 6]);
        return text;
    endfunction

    function automatic string offsets();
        string text;

        text = $sformatf("%0d", offset_uv[0]);
        for (int channel = 1; channel < CHANNELS; channel++)
            text = $sformatf("%s/%0d", text, offset_uv[channel]);
        return $sformatf("%s uV", text);
    endfunction

    // en edge times within the clock period, never on a clock edge
    function automatic real random_phase();
        return 0.25 + 0.5 * real'($urandom(seed) % 40);
    endfunction

    function automatic int point_of_state();
        case (dut.state)
            WAKE: return (dut.count >= 1 && dut.count <= 16) ? int'(dut.count) - 1 : -1;
            SEARCH: return 16 + 3 * (5 - int'(dut.bit_index)) + int'(dut.phase);
            DONE: return POINTS - 1;
            default: return -1;
        endcase
    endfunction

    function automatic string point_name(input int point);
        if (point < 16) return $sformatf("WAKE count %0d", point + 1);
        if (point < POINTS - 1)
            return $sformatf("SEARCH bit %0d phase %0d", 5 - (point - 16) / 3, (point - 16) % 3);
        return "DONE";
    endfunction

    // monitors, active through the whole run

    always @(negedge gate_open) begin
        #(SETTLE);
        monitor_check(gate_open !== 1'b0 || dut.en_sync === 1'b0,
                      "en_sync set behind the closed clock gate");
    end

    always @(posedge dut.en_sync) begin
        #(SETTLE);
        monitor_check(gate_open === 1'b1, "en_sync rose behind the closed clock gate");
    end

    always @(negedge en) begin
        #(SETTLE);
        monitor_check(ready === 1'b0, "ready high with en low");
    end

    always @(posedge ready) monitor_check(en === 1'b1, "ready rose with en low");

    // Icarus misreads $isunknown on an expression, so the outputs are copied first.
    always @(negedge clk) begin
        logic [6+6*CHANNELS:0] outputs;

        outputs = {sampled(), ready, trim};
        monitor_check(!$isunknown(outputs), "unknown outputs");
        monitor_check(active === 1'b1 || ({sampled(), ready} === 7'b0 && trim === MID_SCALE),
                      "a block enabled, ready or trim away from mid-scale while inactive");
        monitor_check(!(en_bleed || en_tail || en_lo) || en_bias === 1'b1,
                      "a block enabled without the bias core");
        monitor_check(en_lo !== 1'b1 || (en_tail === 1'b1 && en_bleed === 1'b0),
                      "LO buffer on without the tail or with the bleed");
        monitor_check(strobe !== 1'b1 || en_lo === 1'b1, "strobe with the LO buffer off");
    end

    // en edges

    task automatic wait_for_phase(input real phase);
        real delay;

        delay = phase - ($realtime - PERIOD * $floor($realtime / PERIOD));
        if (delay <= 0.0) delay += PERIOD;
        #(delay);
    endtask

    task automatic raise_en(input real phase);
        wait_for_phase(phase);
        wake_clock_edges = clock_edges;
        wake_gate_edges = gate_edges;
        en = 1'b1;
    endtask

    task automatic drop_en(input real phase);
        wait_for_phase(phase);
        en = 1'b0;
    endtask

    // ready, trim and hold after a wake that started from reset or from a closed gate
    task automatic expect_wake(input string where);
        int  cycles;
        int  ready_edges;
        int  bias_on, bleed_on, tail_on, bleed_off, lo_on;
        bit  early_checked;

        cycles = 0;
        early_checked = 0;
        bias_on = -1;
        bleed_on = -1;
        tail_on = -1;
        bleed_off = -1;
        lo_on = -1;
        while (ready !== 1'b1 && cycles < READY_EDGES + 4) begin
            @(negedge clk);
            cycles++;
            if (!early_checked && gate_edges - wake_gate_edges >= 2) begin
                early_checked = 1;
                check(active === 1'b0, $sformatf("active rose within two clock edges of the wake %s", where));
            end
            if (en_bias === 1'b1 && bias_on < 0) bias_on = cycles;
            if (en_bleed === 1'b1 && bleed_on < 0) bleed_on = cycles;
            if (en_bleed === 1'b0 && bleed_on >= 0 && bleed_off < 0) bleed_off = cycles;
            if (en_tail === 1'b1 && tail_on < 0) tail_on = cycles;
            if (en_lo === 1'b1 && lo_on < 0) lo_on = cycles;
        end
        ready_edges = clock_edges - wake_clock_edges;

        // An en rise while the clock is high passes a shortened pulse that
        // may clock the synchroniser, so ready can come one edge early.
        check(ready === 1'b1, $sformatf("no ready %s", where));
        check(ready_edges >= READY_EDGES - 1 && ready_edges <= READY_EDGES,
              $sformatf("ready after %0d clock edges %s", ready_edges, where));
        check(bias_on >= 0 && bleed_on > bias_on, $sformatf("bleed on before the bias core %s", where));
        check(bleed_on >= 0 && tail_on > bleed_on, $sformatf("tail on before the bleed %s", where));
        check(tail_on >= 0 && lo_on > tail_on, $sformatf("LO on before the tail %s", where));
        check(bleed_off >= 0 && lo_on > bleed_off, $sformatf("LO on before the bleed was off %s", where));
        expect_ready(where);
    endtask

    task automatic expect_ready(input string where);
        logic [6*CHANNELS-1:0] expected, found;

        expected = expected_trim();
        found = trim;
        check(found === expected, $sformatf("trim %s, not %s, for %s %s", codes(found), codes(expected),
                                            offsets(), where));
        repeat (HOLD_CYCLES) @(negedge clk);
        check(ready === 1'b1 && trim === found && sampled() === 6'b101101,
              $sformatf("ready %b, trim %s and outputs %b moved after ready %s", ready, codes(trim), sampled(),
                        where));
    endtask

    // ordered power-down, called as en falls
    task automatic expect_power_down(input string where);
        logic [5:0] previous, now, rises, falls;
        int  edges, open_cycles;

        #(SETTLE);
        check(ready === 1'b0, $sformatf("ready high after en fell %s", where));
        previous = sampled();
        edges = gate_edges;
        open_cycles = 0;
        for (int cycle = 1; cycle <= DOWN_EDGES; cycle++) begin
            @(posedge clk);
            @(negedge clk);
            if (previous[ACTIVE]) open_cycles++;
            now = sampled();
            rises = now & ~previous;
            falls = previous & ~now;
            if (cycle == 3)
                check(now[LO] === 1'b0 && now[STROBE] === 1'b0,
                      $sformatf("LO or strobe still on three edges after en fell %s", where));
            if (cycle >= 3 && (rises[BIAS] || rises[TAIL] || rises[LO]))
                check(0, $sformatf("a wake step %b after the abort %s", rises, where));
            if (rises[BLEED])
                check(!previous[LO], $sformatf("bleed on while the LO buffer was on %s", where));
            if (falls[TAIL])
                check(previous[BLEED], $sformatf("tail off without the bleed %s", where));
            if (falls[BIAS])
                check(!previous[TAIL], $sformatf("bias core off before the tail %s", where));
            if (falls[ACTIVE])
                check(now === 6'b0 && trim === MID_SCALE,
                      $sformatf("active fell with outputs %b and trim %s %s", now, codes(trim), where));
            previous = now;
        end
        check(sampled() === 6'b0 && ready === 1'b0 && trim === MID_SCALE,
              $sformatf("outputs %b, trim %s, %0d edges after en fell %s", sampled(), codes(trim), DOWN_EDGES,
                        where));
        check(gate_edges - edges == open_cycles,
              $sformatf("%0d of %0d clock edges through the open gate %s", gate_edges - edges, open_cycles, where));

        edges = gate_edges;
        repeat (4) @(negedge clk);
        check(gate_edges == edges && sampled() === 6'b0 && trim === MID_SCALE,
              $sformatf("sequencer moved behind the closed gate %s", where));
    endtask

    task automatic full_cycle(input string where);
        raise_en(random_phase());
        expect_wake(where);
        drop_en(random_phase());
        expect_power_down(where);
    endtask

    // cases

    // Each channel takes the sweep at its own place in the list, so two
    // channels never read mirrored offsets and a swapped or inverted channel
    // shows.
    task automatic sweep_case(input int index);
        cases++;
        for (int channel = 0; channel < CHANNELS; channel++)
            offset_uv[channel] = sweep_uv[(index + channel * sweep_uv.size() / CHANNELS) % sweep_uv.size()];
        full_cycle("in the offset sweep");
    endtask

    task automatic random_case();
        cases++;
        random_offsets();
        full_cycle("in the offset sweep");
    endtask

    task automatic drop_case(input real rise_phase, input int cycles, input real fall_phase);
        real fall_at;
        int  point;

        cases++;
        random_offsets();
        raise_en(rise_phase);
        fall_at = $realtime - rise_phase + cycles * PERIOD + fall_phase;
        #(fall_at - $realtime);
        en = 1'b0;
        point = point_of_state();
        if (point >= 0) covered[fall_phase > HALF_PERIOD][point] = 1'b1;
        expect_power_down($sformatf("with en dropped %0d cycles after rising", cycles));
        full_cycle("after an en drop");
    endtask

    task automatic pulse_case(input real start_phase, input real width, input real gap);
        cases++;
        random_offsets();
        raise_en(start_phase);
        #(width) en = 1'b0;
        if (gap > 0.0) begin
            #(gap) en = 1'b1;
            #(width) en = 1'b0;
        end
        expect_power_down($sformatf("after a %0.2f ns en pulse", width));
        full_cycle($sformatf("after a %0.2f ns en pulse", width));
    endtask

    task automatic phase_case(input real rise_phase, input real fall_phase);
        string where;

        cases++;
        random_offsets();
        where = $sformatf("with en rising at %0.2f ns and falling at %0.2f ns of the period",
                          rise_phase, fall_phase);
        raise_en(rise_phase);
        #(SETTLE);
        check(gate_edges - wake_gate_edges == (rise_phase > HALF_PERIOD ? 1 : 0),
              $sformatf("the gate passed %0d edges as en rose %s", gate_edges - wake_gate_edges, where));
        expect_wake(where);
        drop_en(fall_phase);
        expect_power_down(where);
        full_cycle("after a phase case");
    endtask

    task automatic reset_case(input int point, input bit keep_en);
        int  cycles;
        string where;

        cases++;
        random_offsets();
        where = $sformatf("after rst_n at %s%s", point_name(point), keep_en ? "" : " with en low");
        raise_en(random_phase());
        cycles = 0;
        while (point_of_state() != point && cycles < READY_EDGES + 4) begin
            @(negedge clk);
            cycles++;
        end
        check(point_of_state() == point, $sformatf("%s never reached", point_name(point)));

        wait_for_phase(random_phase());
        rst_n = 1'b0;
        if (!keep_en) #(3.0) en = 1'b0;
        #(SETTLE);
        check(sampled() === 6'b0 && ready === 1'b0 && trim === MID_SCALE && dut.en_sync === 1'b0,
              $sformatf("outputs %b, trim %s under reset", sampled(), codes(trim)));
        repeat (2) @(negedge clk);

        wait_for_phase(4.0);
        wake_clock_edges = clock_edges;
        wake_gate_edges = gate_edges;
        rst_n = 1'b1;
        if (keep_en) begin
            expect_wake(where);
            drop_en(random_phase());
            expect_power_down(where);
        end else begin
            repeat (READY_EDGES) @(negedge clk);
            check(sampled() === 6'b0 && ready === 1'b0 && trim === MID_SCALE,
                  $sformatf("outputs %b %s", sampled(), where));
        end
        full_cycle("after a reset case");
    endtask

    task automatic glitch_case(input int cycles, input real fall_phase, input real width);
        int  waited;
        string where;

        cases++;
        random_offsets();
        where = $sformatf("after a %0.2f ns en glitch %0d cycles into the wake", width, cycles);
        raise_en(random_phase());
        #(cycles * PERIOD);
        drop_en(fall_phase);
        #(width) en = 1'b1;
        waited = 0;
        while (ready !== 1'b1 && waited < 2 * READY_EDGES + DOWN_EDGES) begin
            @(negedge clk);
            waited++;
        end
        check(ready === 1'b1, $sformatf("no ready %s", where));
        expect_ready(where);
        drop_en(random_phase());
        expect_power_down(where);
        full_cycle("after a glitch case");
    endtask

    // watchdog, by simulated time
    initial begin
        #(5.0e6);
        $display("bench stopped by its watchdog at %0t", $realtime);
        $finish;
    end

    initial begin
        real widths [12];
        real starts [6];

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("shown=%d", shown));
        $timeformat(-9, 2, " ns", 0);
        widths = '{0.5, 3.0, 9.5, 10.5, 15.0, 19.5, 20.5, 25.0, 29.5, 30.5, 35.0, 39.5};
        starts = '{1.0, 4.5, 8.5, 11.0, 14.5, 18.5};

        // reset released while the clock is low
        #(PERIOD + 3.0) rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // every code boundary, exactly and 1 uV either side, every mid-code and beyond the range
        begin_group();
        for (int code = 0; code <= 64; code++) begin
            sweep_uv.push_back(CODE_UV * code - HALF_RANGE_UV - 1);
            sweep_uv.push_back(CODE_UV * code - HALF_RANGE_UV);
            sweep_uv.push_back(CODE_UV * code - HALF_RANGE_UV + 1);
            if (code < 64) sweep_uv.push_back(CODE_UV * code - HALF_RANGE_UV + CODE_UV / 2);
        end
        foreach (sweep_uv[index]) sweep_case(index);
        foreach (widths[index]) random_case();
        sweep_uv = '{-200000, -60000, 60000, 200000};
        foreach (sweep_uv[index]) sweep_case(index);
        end_group("offsets");

        begin_group();
        for (int rise_high = 0; rise_high < 2; rise_high++)
            for (int fall_high = 0; fall_high < 2; fall_high++)
                for (int cycles = 0; cycles <= 42; cycles++)
                    if (cycles > 0 || fall_high >= rise_high)
                        drop_case(rise_high ? 13.0 : 3.0, cycles, fall_high ? 16.0 : 6.0);
        for (int phase = 0; phase < 2; phase++)
            for (int point = 0; point < POINTS; point++)
                check(covered[phase][point], $sformatf("en never dropped in the %s clock phase at %s",
                                                       phase ? "high" : "low", point_name(point)));
        end_group("en dropped in every state");

        begin_group();
        foreach (starts[start])
            foreach (widths[width]) begin
                pulse_case(starts[start], widths[width], 0.0);
                pulse_case(starts[start], widths[width], 5.0 + real'($urandom(seed) % 41));
            end
        end_group("short en pulses");

        begin_group();
        for (int step = 0; step < 20; step++)
            phase_case(0.5 + step, (step % 2 ? 10.75 : 0.75) + step / 2);
        end_group("en edges in both clock phases");

        begin_group();
        for (int point = 0; point < POINTS; point++)
            if (point >= 16 || point == 0 || point == 8 || point == 15) begin
                reset_case(point, 1);
                reset_case(point, 0);
            end
        end_group("rst_n during the wake and search");

        begin_group();
        foreach (widths[width])
            for (int cycles = 4; cycles <= 40; cycles += 9) begin
                glitch_case(cycles, 6.0, widths[width]);
                glitch_case(cycles, 16.0, widths[width]);
            end
        end_group("en low glitches while active");

        $display("monitors: %0d checks, %0d failed", monitor_checks, monitor_failures);
        $display("failures = %0d", failures);
        $display("sequencer bench finished, %0d cases, %0d checks", cases, checks);
        $finish;
    end

endmodule
