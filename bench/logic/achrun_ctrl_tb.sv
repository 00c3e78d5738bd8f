// Self-checking testbench of achrun_ctrl, for the RTL and the gate netlist
`timescale 1ps/1ps

module achrun_ctrl_tb;

    localparam longint PERIOD      = 25_000;
    localparam int     HOLD_CLOCKS = 37;
    localparam int     GATE_CLOCKS = 400;
    localparam longint SPACING     = 800 * PERIOD;
    localparam longint TRIG_WIDTH  = 2 * PERIOD;
    localparam longint NEVER       = 64'd1_000_000_000;
    localparam longint RESET_FALL  = 120 * PERIOD + 11_000;

    // Sections of the run, and the conversions and resets each one makes
    localparam int SWEEP_CONVERSIONS   = 262;
    localparam int PHASE_CONVERSIONS   = 35;
    localparam int IGNORE_CONVERSIONS  = 8;
    localparam int RESET_CASES         = 10;
    localparam int SPACING_CONVERSIONS = 30;
    localparam int HOLDER_CONVERSIONS  = 12;
    localparam int RANDOM_CONVERSIONS  = 150;
    localparam int CONVERSIONS = SWEEP_CONVERSIONS + PHASE_CONVERSIONS + IGNORE_CONVERSIONS
                               + 2 * RESET_CASES + SPACING_CONVERSIONS + HOLDER_CONVERSIONS
                               + RANDOM_CONVERSIONS;
    localparam int MAX_CYCLES  = 800_000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trig = 1'b0;
    logic       cmp = 1'b1;
    logic       track, track_b, rd_en, rd_en_b, ovf, done, holder_en;
    logic [7:0] code;
    logic       model_track, model_track_b, model_rd_en, model_rd_en_b, model_ovf, model_done;
    logic       model_holder_en;
    logic [7:0] model_code;

    achrun_ctrl dut (
        .clk(clk), .rst_n(rst_n), .trig(trig), .cmp(cmp),
        .track(track), .track_b(track_b), .rd_en(rd_en), .rd_en_b(rd_en_b),
        .code(code), .ovf(ovf), .done(done), .holder_en(holder_en)
    );

    achrun_ctrl_model #(.HOLD_CLOCKS(HOLD_CLOCKS), .GATE_CLOCKS(GATE_CLOCKS)) model (
        .clk(clk), .rst_n(rst_n), .trig(trig), .cmp(cmp),
        .track(model_track), .track_b(model_track_b), .rd_en(model_rd_en),
        .rd_en_b(model_rd_en_b), .code(model_code), .ovf(model_ovf), .done(model_done),
        .holder_en(model_holder_en)
    );

    wire [14:0] outputs       = {track, track_b, rd_en, rd_en_b, code, ovf, done, holder_en};
    wire [14:0] model_outputs = {model_track, model_track_b, model_rd_en, model_rd_en_b,
                                 model_code, model_ovf, model_done, model_holder_en};
    localparam logic [14:0] IDLE = 15'b10_01_00000000_00_1;

    // Clock, rising edges at PERIOD / 2 + k PERIOD
    initial forever #(PERIOD / 2) clk = ~clk;

    function automatic longint edge_after(longint t);
        return ((t - PERIOD / 2) / PERIOD + 1) * PERIOD + PERIOD / 2;
    endfunction

    function automatic longint floor_div(longint a, longint b);
        return (a % b != 0 && a < 0) ? a / b - 1 : a / b;
    endfunction

    // Expected instants of a conversion triggered at t_trig
    function automatic longint hold_time(longint t_trig);
        return edge_after(t_trig) + (HOLD_CLOCKS + 2) * PERIOD;
    endfunction

    function automatic longint run_time(longint t_trig);
        return hold_time(t_trig) + 2 * PERIOD;
    endfunction

    // Steps counted for a comparator falling `fall` ps after the rise of rd_en
    function automatic longint steps(longint fall);
        return fall >= NEVER ? 256 : floor_div(fall, PERIOD) + 2;
    endfunction

    function automatic int expected_code(longint fall);
        return steps(fall) < 0 ? 0 : steps(fall) > 255 ? 255 : int'(steps(fall));
    endfunction

    function automatic longint done_time(longint t_trig, longint fall);
        return run_time(t_trig) + (expected_code(fall) + 1) * PERIOD;
    endfunction

    // The holder goes off with the accepted trigger, and on again GATE_CLOCKS
    // later or the second clock after done, whichever is later.
    function automatic longint holder_off_time(longint t_trig);
        return edge_after(t_trig) + 2 * PERIOD;
    endfunction

    function automatic longint holder_on_time(longint t_trig, longint fall);
        longint gate_end = holder_off_time(t_trig) + GATE_CLOCKS * PERIOD;
        longint release_end = done_time(t_trig, fall) + 2 * PERIOD;
        return gate_end > release_end ? gate_end : release_end;
    endfunction

    // Tallies
    int failures, cycle_checks, event_checks, conversions, resets;
    longint cycles;

    task automatic fail(string what);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0d ps: %s", $time, what);
    endtask

    task automatic check(bit ok, string what);
        event_checks++;
        if (!ok)
            fail(what);
    endtask

    task automatic compare(string where);
        cycle_checks++;
        if (outputs !== model_outputs)
            fail($sformatf("%s: outputs %b, model %b (track track_b rd_en rd_en_b code ovf done holder_en)",
                           where, outputs, model_outputs));
    endtask

    // Cycle-by-cycle comparison, mid-cycle
    always @(negedge clk)
        compare("clock");

    // Clock limit
    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            $display("error: no end after %0d clocks", MAX_CYCLES);
            $display("failures = %0d", failures + 1);
            $finish;
        end
    end

    // Output edges
    int     holds;
    longint t_hold, t_track_b, t_run, t_rd_en_b, t_stop, t_done, t_release;
    longint t_holder_off, t_holder_on;

    always @(negedge track) begin
        holds++;
        t_hold = now();
    end
    always @(posedge track_b) t_track_b = now();
    always @(posedge rd_en)   t_run = now();
    always @(negedge rd_en_b) t_rd_en_b = now();
    always @(negedge rd_en)   t_stop = now();
    always @(posedge done)    t_done = now();
    always @(posedge track)   t_release = now();
    always @(negedge holder_en) t_holder_off = now();
    always @(posedge holder_en) t_holder_on = now();

    // $time is unsigned, so it is read as a signed count before any arithmetic
    function automatic longint now();
        return longint'($time);
    endfunction

    task automatic wait_until(longint t);
        if (t > now())
            #(t - now());
    endtask

    // One conversion. The trigger rises at t_trig for `width`, the comparator
    // falls `fall` after the expected rise of rd_en (at once if that is past,
    // never for NEVER), and a second trigger pulse may rise at t_extra. The
    // task returns once the holder is on again, unless holder_wait is cleared.
    bit holder_wait = 1'b1;

    task automatic convert(longint t_trig, longint width, longint fall,
                           longint t_extra, longint extra_width);
        longint hold_at, run_at, done_at, end_at, holder_off_at, holder_on_at;
        int     code_at, holds_before;
        bit     ovf_at, holder_was_on;
        string  name;

        hold_at = hold_time(t_trig);
        run_at  = run_time(t_trig);
        done_at = done_time(t_trig, fall);
        code_at = expected_code(fall);
        ovf_at  = steps(fall) > 255;
        holder_off_at = holder_off_time(t_trig);
        holder_on_at  = holder_on_time(t_trig, fall);
        name    = $sformatf("trigger at %0d ps, cmp falls %0d ps after rd_en", t_trig, fall);

        wait_until(t_trig);
        holds_before = holds;
        holder_was_on = holder_en;
        fork
            begin
                trig = 1'b1;
                #(width) trig = 1'b0;
            end
            if (fall < NEVER) begin
                wait_until(run_at + fall);
                cmp = 1'b0;
            end
            if (extra_width > 0) begin
                wait_until(t_extra);
                trig = 1'b1;
                #(extra_width) trig = 1'b0;
            end
        join

        // An ignored trigger must not start a conversion once the channel is
        // free again, so the check waits a hold delay past the release then.
        end_at = done_at + 3 * PERIOD;
        if (extra_width > 0)
            end_at = done_at + (HOLD_CLOCKS + 8) * PERIOD;
        if (holder_wait && end_at < holder_on_at + PERIOD)
            end_at = holder_on_at + PERIOD;
        wait_until(end_at);

        check(holds == holds_before + 1,
              $sformatf("%s: %0d holds, expected one", name, holds - holds_before));
        check(t_hold == hold_at, $sformatf("%s: hold at %0d ps, expected %0d", name, t_hold, hold_at));
        check(t_track_b == hold_at, $sformatf("%s: track_b rose at %0d ps, expected %0d",
                                              name, t_track_b, hold_at));
        check(t_run == run_at, $sformatf("%s: rd_en rose at %0d ps, expected %0d", name, t_run, run_at));
        check(t_rd_en_b == run_at, $sformatf("%s: rd_en_b fell at %0d ps, expected %0d",
                                             name, t_rd_en_b, run_at));
        check(t_stop == done_at, $sformatf("%s: rd_en fell at %0d ps, expected %0d", name, t_stop, done_at));
        check(t_done == done_at, $sformatf("%s: done rose at %0d ps, expected %0d", name, t_done, done_at));
        check(t_release == done_at + PERIOD,
              $sformatf("%s: track rose at %0d ps, expected %0d", name, t_release, done_at + PERIOD));
        check(done === 1'b1 && code === 8'(code_at) && ovf === ovf_at,
              $sformatf("%s: done %b code %0d ovf %b, expected code %0d ovf %b",
                        name, done, code, ovf, code_at, ovf_at));
        if (holder_was_on)
            check(t_holder_off == holder_off_at, $sformatf("%s: holder_en fell at %0d ps, expected %0d",
                                                           name, t_holder_off, holder_off_at));
        if (holder_wait)
            check(t_holder_on == holder_on_at && holder_en === 1'b1,
                  $sformatf("%s: holder_en rose at %0d ps, expected %0d",
                            name, t_holder_on, holder_on_at));

        cmp = 1'b1;
        conversions++;
    endtask

    // Simple conversion `gap` clocks after now, `offset` past a rising edge
    task automatic convert_after(longint gap, longint offset, longint fall);
        convert(edge_after(now() + gap * PERIOD) + offset, TRIG_WIDTH, fall, 0, 0);
    endtask

    // Reset asserted at t_reset, which may fall in a conversion started at
    // t_trig (or none when send is 0), held four clocks and released mid-cycle.
    task automatic reset_at(bit send, longint t_trig, longint t_reset, string phase);
        int holds_after;

        fork
            if (send) begin
                wait_until(t_trig);
                trig = 1'b1;
                #(TRIG_WIDTH) trig = 1'b0;
            end
            if (send && run_time(t_trig) + RESET_FALL < t_reset) begin
                wait_until(run_time(t_trig) + RESET_FALL);
                cmp = 1'b0;
            end
            begin
                wait_until(t_reset);
                rst_n = 1'b0;
                #1;
                compare($sformatf("reset in %s", phase));
                check(outputs === IDLE, $sformatf("reset in %s: outputs %b", phase, outputs));
            end
        join

        repeat (4) @(posedge clk);
        cmp = 1'b1;
        #(PERIOD / 3) rst_n = 1'b1;
        holds_after = holds;

        repeat (HOLD_CLOCKS + 20) @(posedge clk);
        #(PERIOD / 2);
        check(holds == holds_after, $sformatf("reset in %s: a conversion started after release", phase));
        check(outputs === IDLE, $sformatf("reset in %s: outputs %b after release", phase, outputs));
        resets++;
    endtask

    int     seed = 20_251_220;
    longint t_trig, start;
    longint offsets[15] = '{1, 100, 1_000, 3_125, 6_250, 9_375, 12_499, 12_500, 12_501,
                             15_625, 18_750, 21_875, 24_000, 24_900, 24_999};

    function automatic longint random_range(longint low, longint high);
        return low + longint'($urandom % (high - low + 1));
    endfunction

    // A comparator edge on a clock edge would race the synchroniser
    function automatic longint random_fall(longint low, longint high);
        longint fall = random_range(low, high);
        return fall % PERIOD == 0 ? fall + 1 : fall;
    endfunction

    initial begin
        void'($urandom(seed));

        // Power-on reset
        #(3 * PERIOD) rst_n = 1'b1;
        repeat (10) @(posedge clk);

        // Every code, from a comparator low before the trigger up to 255
        convert_after(5, random_range(1, PERIOD - 1), -NEVER);
        convert_after(5, random_range(1, PERIOD - 1), -2 * PERIOD + random_range(1, PERIOD - 1));
        for (int k = 1; k <= 255; k++)
            convert_after(random_range(1, 30), random_range(1, PERIOD - 1),
                          (k - 2) * PERIOD + random_range(1, PERIOD - 1));

        // Over range, and the last two codes with the comparator mid-cycle
        convert_after(5, random_range(1, PERIOD - 1), 254 * PERIOD + random_range(1, PERIOD - 1));
        convert_after(5, random_range(1, PERIOD - 1), 300 * PERIOD);
        convert_after(5, random_range(1, PERIOD - 1), NEVER);
        convert_after(5, 7_000, 252 * PERIOD + 12_500);
        convert_after(5, 7_000, 253 * PERIOD + 12_500);

        // Trigger phase within the clock period
        foreach (offsets[i])
            convert_after(3, offsets[i], random_fall(-PERIOD, 200 * PERIOD));
        for (int i = 0; i < 20; i++)
            convert_after(3, random_range(1, PERIOD - 1), NEVER);

        // Triggers during a conversion, in the hold delay, around the hold, in
        // the settling gap, in the run-down, held past the release, and the
        // last instant before done that is still ignored
        t_trig = edge_after(now() + 5 * PERIOD) + 3_000;
        convert(t_trig, TRIG_WIDTH, 80 * PERIOD + 9_000, t_trig + TRIG_WIDTH + 15_000, TRIG_WIDTH);
        t_trig = edge_after(now() + 5 * PERIOD) + 11_000;
        convert(t_trig, TRIG_WIDTH, 80 * PERIOD + 9_000, t_trig + 10 * PERIOD, TRIG_WIDTH);
        t_trig = edge_after(now() + 5 * PERIOD) + 20_000;
        convert(t_trig, TRIG_WIDTH, 80 * PERIOD + 9_000, hold_time(t_trig) - PERIOD / 2, TRIG_WIDTH);
        t_trig = edge_after(now() + 5 * PERIOD) + 5_000;
        convert(t_trig, TRIG_WIDTH, 80 * PERIOD + 9_000, hold_time(t_trig) + PERIOD / 2, TRIG_WIDTH);
        t_trig = edge_after(now() + 5 * PERIOD) + 17_000;
        convert(t_trig, TRIG_WIDTH, NEVER, run_time(t_trig) + 5 * PERIOD + 7_000, TRIG_WIDTH);
        t_trig = edge_after(now() + 5 * PERIOD) + 9_000;
        convert(t_trig, TRIG_WIDTH, 150 * PERIOD + 20_000,
                run_time(t_trig) + 50 * PERIOD + 4_000, 400 * PERIOD);
        t_trig = edge_after(now() + 5 * PERIOD) + 13_000;
        convert(t_trig, TRIG_WIDTH, 40 * PERIOD + 3_000,
                done_time(t_trig, 40 * PERIOD + 3_000) - PERIOD - 1, TRIG_WIDTH);
        t_trig = edge_after(now() + 5 * PERIOD) + 1_000;
        convert(t_trig, TRIG_WIDTH, NEVER, done_time(t_trig, NEVER) - PERIOD - 1, TRIG_WIDTH);

        // Reset in every phase, each after a conversion that leaves done,
        // ovf and a code set, and followed by one that must run normally
        for (int phase = 0; phase < RESET_CASES; phase++) begin
            longint run_at, done_at;

            convert_after(5, random_range(1, PERIOD - 1), NEVER);
            t_trig = edge_after(now() + 5 * PERIOD) + random_range(1, PERIOD - 1);
            run_at  = run_time(t_trig);
            done_at = done_time(t_trig, RESET_FALL);
            case (phase)
                0: reset_at(0, 0, now() + 10 * PERIOD + 4_321, "idle");
                1: reset_at(1, t_trig, t_trig + 8_000, "trigger synchroniser");
                2: reset_at(1, t_trig, t_trig + 20 * PERIOD, "hold delay");
                3: reset_at(1, t_trig, hold_time(t_trig) - 9_000, "hold delay end");
                4: reset_at(1, t_trig, hold_time(t_trig) + 6_000, "settling gap");
                5: reset_at(1, t_trig, hold_time(t_trig) + PERIOD + 6_000, "settling gap end");
                6: reset_at(1, t_trig, run_at + 3_000, "run-down start");
                7: reset_at(1, t_trig, run_at + 100 * PERIOD + 15_000, "run-down");
                8: reset_at(1, t_trig, done_at + 8_000, "done");
                9: reset_at(1, t_trig, done_at + 4 * PERIOD + 2_000, "done, tracking");
            endcase
            convert_after(5, random_range(1, PERIOD - 1), random_fall(-PERIOD, 256 * PERIOD));
        end

        // Minimum event spacing, every event at full scale or over range
        start = edge_after(now() + 5 * PERIOD) + 4_000;
        for (int i = 0; i < 20; i++)
            convert(start + i * SPACING, TRIG_WIDTH,
                    i % 2 ? NEVER : 253 * PERIOD + random_range(1, PERIOD - 1), 0, 0);
        start = edge_after(now() + 5 * PERIOD) + 24_500;
        for (int i = 0; i < 10; i++)
            convert(start + i * SPACING, 8 * PERIOD, 254 * PERIOD + random_range(1, PERIOD - 1), 0, 0);

        // Triggers while the holder is still off after a conversion, the last
        // one left to run out
        holder_wait = 1'b0;
        for (int i = 0; i < HOLDER_CONVERSIONS; i++) begin
            if (i == HOLDER_CONVERSIONS - 1)
                holder_wait = 1'b1;
            convert_after(random_range(3, 60), random_range(1, PERIOD - 1),
                          random_fall(-PERIOD, 256 * PERIOD));
        end

        // Random events
        for (int i = 0; i < RANDOM_CONVERSIONS; i++)
            convert(edge_after(now() + random_range(1, 60) * PERIOD) + random_range(1, PERIOD - 1),
                    random_range(30_000, 500_000), random_fall(-3 * PERIOD, 258 * PERIOD), 0, 0);

        // Tally
        repeat (10) @(posedge clk);
        if (conversions != CONVERSIONS)
            fail($sformatf("%0d conversions checked, expected %0d", conversions, CONVERSIONS));
        if (resets != RESET_CASES)
            fail($sformatf("%0d resets checked, expected %0d", resets, RESET_CASES));
        if (cycle_checks < cycles - 1)
            fail($sformatf("%0d clocks compared out of %0d", cycle_checks, cycles));
        $display("clocks = %0d", cycles);
        $display("checks = %0d", cycle_checks + event_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
