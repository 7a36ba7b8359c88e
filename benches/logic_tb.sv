`timescale 1ns/1ps

// Self-checking testbench of ldo_ctrl around the real-number model of the regulator
module logic_tb;

    localparam int  GAP_CYCLES   = 10;
    localparam int  START_CYCLES = 1000;
    localparam real PERIOD_NS    = 100.0;

    localparam real LIGHT_A = 5e-3;
    localparam real HEAVY_A = 50e-3;

    localparam real VOUT_MIN       = 1.176;
    localparam real VOUT_MAX       = 1.224;
    localparam real CHANGE_MAX_V   = 0.030;
    localparam real SETTLE_NS      = 20000.0;
    localparam real CHANGE_SPAN_NS = 10000.0;

    localparam int UP   = 1;
    localparam int DOWN = -1;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en_req = 1'b0;
    logic       range_req = 1'b0;
    logic       en;
    logic [1:0] hi;
    logic       range_done;
    logic       ready;

    real  vdd = 3.3;
    real  vref = 0.6;
    real  iload = LIGHT_A;
    real  vout;
    logic load_want = 1'b0;

    int failures = 0;
    int reset_unknowns = 0;
    int cycle = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    always @(posedge clk) cycle++;

    ldo_ctrl #(.GAP_CYCLES(GAP_CYCLES), .START_CYCLES(START_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .en_req(en_req), .range_req(range_req),
        .en(en), .hi(hi), .range_done(range_done), .ready(ready)
    );

    ldo_model model (
        .vdd(vdd), .vref(vref), .iload(iload), .en(en), .hi(hi), .vout(vout)
    );

    // load model, stepping up only at an edge where range_done is high
    always @(posedge clk)
        if (!load_want)
            iload <= LIGHT_A;
        else if (range_done === 1'b1)
            iload <= HEAVY_A;

    task automatic fail(input string message);
        failures++;
        $display("logic fail at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    task automatic note(input string message);
        $display("logic note: %s", message);
    endtask

    // monitor state
    logic       prev_en = 1'b0, prev_done = 1'b0, prev_ready = 1'b0;
    logic [1:0] prev_hi = 2'b00;
    real        prev_iload = LIGHT_A, prev_vout = 0.0;

    int  direction = 0;
    int  leg_cycle = 0;
    int  high_cycle = 0;
    int  en_rise_cycle = 0;
    real last_hi_ns = 0.0;
    real last_load_ns = 0.0;

    logic leg_without_bias = 1'b0, done_wrong = 1'b0, ready_wrong = 1'b0;
    logic held_in_reset = 1'b0, heavy_wrong = 1'b0, outside_window = 1'b0;

    logic       latency_armed = 1'b0;
    int         latency_cycle = 0;
    logic [4:0] latency_outputs;
    string      latency_input;

    int  settled_samples = 0;
    real settled_min = 1.0e9, settled_max = -1.0e9;

    logic measuring = 1'b0;
    int   measure_direction = 0;
    real  measure_level = 0.0, measure_deviation = 0.0;
    int   changes_up = 0, changes_down = 0;
    real  worst_up = 0.0, worst_down = 0.0;

    int heavy_steps = 0;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic close_measurement(input logic whole);
        measuring = 1'b0;
        if (measure_deviation > CHANGE_MAX_V)
            fail($sformatf("vout moved %0.2f mV through a range change under 5 mA",
                           measure_deviation * 1e3));
        if (!whole)
            return;
        if (measure_direction == UP) begin
            changes_up++;
            if (measure_deviation > worst_up) worst_up = measure_deviation;
        end else begin
            changes_down++;
            if (measure_deviation > worst_down) worst_down = measure_deviation;
        end
    endtask

    // checks, sampled between clock edges
    always @(negedge clk) begin : monitor
        real now;
        logic settled, outside;
        now = $realtime;

        // unknown outputs, from the reset at time zero on
        if ($isunknown(en))         reset_unknowns++;
        if ($isunknown(hi))         reset_unknowns++;
        if ($isunknown(range_done)) reset_unknowns++;
        if ($isunknown(ready))      reset_unknowns++;

        if (!$isunknown({en, hi, range_done, ready})) begin

            // outputs held low in reset
            if (rst_n === 1'b0 && {en, hi, range_done, ready} != 5'b0) begin
                if (!held_in_reset)
                    fail($sformatf("outputs %b in reset", {en, hi, range_done, ready}));
                held_in_reset = 1'b1;
            end else begin
                held_in_reset = 1'b0;
            end

            // order and spacing of the legs
            if (hi != prev_hi) begin
                last_hi_ns = now;
                if (hi == 2'b00 && !en) begin
                    // disable and reset drop both legs with en, outside the order check
                    direction = 0;
                end else begin
                    case ({prev_hi, hi})
                        4'b00_01: begin
                            if (!prev_en)
                                fail("hi[0] rose before en");
                            else if (cycle - en_rise_cycle < GAP_CYCLES)
                                fail($sformatf("hi[0] rose %0d cycles after en, inside the gap",
                                               cycle - en_rise_cycle));
                            direction = UP;
                            leg_cycle = cycle;
                        end
                        4'b01_11: begin
                            if (direction != UP)
                                fail("hi[1] rose outside a change up");
                            else if (cycle - leg_cycle != GAP_CYCLES)
                                fail($sformatf("hi[1] rose %0d cycles after hi[0], not %0d",
                                               cycle - leg_cycle, GAP_CYCLES));
                        end
                        4'b11_01: begin
                            if (range_done)
                                fail("range_done still high in the cycle hi[1] fell");
                            direction = DOWN;
                            leg_cycle = cycle;
                        end
                        4'b01_00: begin
                            if (direction != DOWN)
                                fail("hi[0] fell outside a change down");
                            else if (cycle - leg_cycle != GAP_CYCLES)
                                fail($sformatf("hi[0] fell %0d cycles after hi[1], not %0d",
                                               cycle - leg_cycle, GAP_CYCLES));
                        end
                        default:
                            fail($sformatf("hi went from %b to %b", prev_hi, hi));
                    endcase
                end
            end

            if (hi != 2'b00 && !en) begin
                if (!leg_without_bias)
                    fail("a range leg is on without en");
                leg_without_bias = 1'b1;
            end else begin
                leg_without_bias = 1'b0;
            end

            // start-up
            if (en && !prev_en)
                en_rise_cycle = cycle;

            if (ready && !prev_ready) begin
                if (cycle - en_rise_cycle < START_CYCLES)
                    fail($sformatf("ready rose %0d cycles after en, before the start-up count of %0d",
                                   cycle - en_rise_cycle, START_CYCLES));
                if (hi != 2'b11)
                    fail($sformatf("ready rose with hi = %b", hi));
            end

            if (en && prev_en && !ready && prev_hi == 2'b11 && hi != 2'b11)
                fail("the high range was dropped before ready");

            if ((ready && !en) || (prev_ready && !ready && en)) begin
                if (!ready_wrong)
                    fail("ready is high without en, or fell with en still high");
                ready_wrong = 1'b1;
            end else begin
                ready_wrong = 1'b0;
            end

            // range_done
            if (hi == 2'b11 && prev_hi != 2'b11)
                high_cycle = cycle;

            if (range_done && !prev_done && hi == 2'b11 && cycle - high_cycle < GAP_CYCLES)
                fail($sformatf("range_done rose %0d cycles after hi[1], inside the gap",
                               cycle - high_cycle));

            if (range_done && !(en && ready && hi == 2'b11)) begin
                if (!done_wrong)
                    fail($sformatf("range_done high with en %b, ready %b, hi %b", en, ready, hi));
                done_wrong = 1'b1;
            end else begin
                done_wrong = 1'b0;
            end

            // synchroniser latency
            if (latency_armed) begin
                if (cycle - latency_cycle > 2) begin
                    latency_armed = 1'b0;
                end else if ({en, hi, range_done, ready} != latency_outputs) begin
                    fail($sformatf("outputs answered %s at the clock edge %0d after it",
                                   latency_input, cycle - latency_cycle));
                    latency_armed = 1'b0;
                end
            end

            // load
            if (iload != prev_iload) begin
                last_load_ns = now;
                if (iload > prev_iload) begin
                    heavy_steps++;
                    if (prev_done !== 1'b1)
                        fail("the load rose at an edge where range_done was low");
                end
            end

            if (iload > LIGHT_A && !(en && hi == 2'b11)) begin
                if (!heavy_wrong)
                    fail($sformatf("50 mA load with en %b, hi %b", en, hi));
                heavy_wrong = 1'b1;
            end else begin
                heavy_wrong = 1'b0;
            end

            // settled output
            settled = en && ready && now - last_load_ns >= SETTLE_NS && now - last_hi_ns >= SETTLE_NS;
            outside = vout < VOUT_MIN || vout > VOUT_MAX;
            if (settled) begin
                settled_samples++;
                if (vout < settled_min) settled_min = vout;
                if (vout > settled_max) settled_max = vout;
                if (outside && !outside_window)
                    fail($sformatf("settled vout %0.4f V outside %0.3f to %0.3f V",
                                   vout, VOUT_MIN, VOUT_MAX));
                outside_window = outside;
            end else begin
                outside_window = 1'b0;
            end

            // output through a range change under 5 mA
            if (hi != prev_hi && en && prev_en && ready && iload == LIGHT_A && !measuring) begin
                measuring = 1'b1;
                measure_direction = prev_hi == 2'b00 ? UP : DOWN;
                measure_level = prev_vout;
                measure_deviation = 0.0;
            end

            if (measuring) begin
                if (iload != LIGHT_A || !en) begin
                    close_measurement(1'b0);
                end else begin
                    if (magnitude(vout - measure_level) > measure_deviation)
                        measure_deviation = magnitude(vout - measure_level);
                    if (now - last_hi_ns >= CHANGE_SPAN_NS)
                        close_measurement(1'b1);
                end
            end
        end

        prev_en    = en;
        prev_hi    = hi;
        prev_done  = range_done;
        prev_ready = ready;
        prev_iload = iload;
        prev_vout  = vout;
    end

    // stimulus, with inputs moving 30 ns ahead of a rising edge
    task automatic set_input(input string name, input logic value, input logic timed);
        @(negedge clk);
        #20;
        if (name == "en_req")
            en_req = value;
        else
            range_req = value;
        if (timed) begin
            latency_armed = 1'b1;
            latency_cycle = cycle;
            latency_outputs = {en, hi, range_done, ready};
            latency_input = name;
        end
    endtask

    task automatic wait_hi(input logic [1:0] value, input int limit);
        int count = 0;
        while (hi !== value && count < limit) begin
            @(negedge clk);
            count++;
        end
        if (hi !== value)
            fail($sformatf("hi did not reach %b within %0d cycles", value, limit));
    endtask

    task automatic wait_done(input int limit);
        int count = 0;
        while (range_done !== 1'b1 && count < limit) begin
            @(negedge clk);
            count++;
        end
        if (range_done !== 1'b1)
            fail($sformatf("range_done did not rise within %0d cycles", limit));
    endtask

    task automatic wait_ready(input int limit);
        int count = 0;
        while (ready !== 1'b1 && count < limit) begin
            @(negedge clk);
            count++;
        end
        if (ready !== 1'b1)
            fail($sformatf("ready did not rise within %0d cycles", limit));
    endtask

    // outputs unchanged for quiet cycles in a row
    task automatic wait_quiet(input int quiet, input int limit);
        logic [4:0] last;
        int count = 0, still = 0;
        last = {en, hi, range_done, ready};
        while (still < quiet && count < limit) begin
            @(negedge clk);
            count++;
            still = {en, hi, range_done, ready} === last ? still + 1 : 0;
            last = {en, hi, range_done, ready};
        end
        if (still < quiet)
            fail($sformatf("outputs still moving after %0d cycles", limit));
    endtask

    task automatic hold_us(input real time_us);
        #(time_us * 1000.0);
    endtask

    localparam int CHANGE_LIMIT = 3 * GAP_CYCLES + 10;
    localparam int START_LIMIT  = START_CYCLES + 4 * GAP_CYCLES;
    localparam int QUIET        = 3 * GAP_CYCLES;

    initial begin
        rst_n = 1'b0;
        repeat (5) @(negedge clk);
        #20 rst_n = 1'b1;
        wait_quiet(QUIET, 100);
        if ({en, hi, range_done, ready} !== 5'b0)
            fail($sformatf("outputs %b after reset", {en, hi, range_done, ready}));

        // enable with the low range asked for, which start-up overrides
        set_input("en_req", 1'b1, 1'b1);
        wait_ready(START_LIMIT);
        wait_hi(2'b00, CHANGE_LIMIT);
        wait_quiet(QUIET, 100);
        hold_us(30.0);

        // up and down under 5 mA
        set_input("range_req", 1'b1, 1'b1);
        wait_done(CHANGE_LIMIT);
        wait_quiet(QUIET, 100);
        hold_us(30.0);

        set_input("range_req", 1'b0, 1'b1);
        wait_hi(2'b00, CHANGE_LIMIT);
        wait_quiet(QUIET, 100);
        hold_us(30.0);

        // a request against a change under way, which finishes before it reverses
        set_input("range_req", 1'b1, 1'b1);
        wait_hi(2'b01, CHANGE_LIMIT);
        set_input("range_req", 1'b0, 1'b0);
        wait_hi(2'b11, CHANGE_LIMIT);
        wait_hi(2'b00, CHANGE_LIMIT);
        wait_quiet(QUIET, 100);
        if (range_done !== 1'b0)
            fail("range_done high after an interrupted change up");
        hold_us(30.0);

        set_input("range_req", 1'b1, 1'b1);
        wait_done(CHANGE_LIMIT);
        wait_quiet(QUIET, 100);
        hold_us(30.0);
        set_input("range_req", 1'b0, 1'b1);
        wait_hi(2'b01, CHANGE_LIMIT);
        set_input("range_req", 1'b1, 1'b0);
        wait_hi(2'b00, CHANGE_LIMIT);
        wait_done(CHANGE_LIMIT);
        wait_quiet(QUIET, 100);
        hold_us(30.0);

        // heavy load asked for in the low range waits for range_done
        set_input("range_req", 1'b0, 1'b1);
        wait_hi(2'b00, CHANGE_LIMIT);
        wait_quiet(QUIET, 100);
        hold_us(30.0);
        load_want = 1'b1;
        set_input("range_req", 1'b1, 1'b1);
        wait_done(CHANGE_LIMIT);
        repeat (2) @(negedge clk);
        if (iload != HEAVY_A)
            fail("the load did not rise once range_done was high");
        hold_us(50.0);
        load_want = 1'b0;
        hold_us(30.0);

        // reset with the high range still asked for
        @(negedge clk);
        #20 rst_n = 1'b0;
        repeat (10) @(negedge clk);
        #20 rst_n = 1'b1;
        wait_ready(START_LIMIT);
        wait_done(CHANGE_LIMIT);
        wait_quiet(QUIET, 100);
        if (hi !== 2'b11)
            fail($sformatf("hi = %b after reset with the high range asked for", hi));
        hold_us(30.0);

        // disable, then an enable cut short before ready
        set_input("en_req", 1'b0, 1'b1);
        wait_quiet(QUIET, 100);
        if ({en, hi, range_done, ready} !== 5'b0)
            fail($sformatf("outputs %b after disable", {en, hi, range_done, ready}));
        set_input("en_req", 1'b1, 1'b1);
        repeat (START_CYCLES / 2) @(negedge clk);
        set_input("en_req", 1'b0, 1'b0);
        wait_quiet(QUIET, 100);
        set_input("en_req", 1'b1, 1'b1);
        wait_ready(START_LIMIT);
        wait_quiet(QUIET, 100);
        hold_us(30.0);

        // every kind of check must have had something to judge
        if (settled_samples == 0)
            fail("no settled sample of vout");
        if (changes_up == 0 || changes_down == 0)
            fail($sformatf("range changes measured under 5 mA: %0d up, %0d down",
                           changes_up, changes_down));
        if (heavy_steps == 0)
            fail("the load never rose");

        note($sformatf("settled vout %0.4f to %0.4f V over %0d samples",
                       settled_min, settled_max, settled_samples));
        note($sformatf("largest deviation through a range change: %0.2f mV up (%0d), %0.2f mV down (%0d)",
                       worst_up * 1e3, changes_up, worst_down * 1e3, changes_down));
        $display("logic.failures = %0d", failures);
        $display("logic.reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
