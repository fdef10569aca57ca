`timescale 1ns / 1ps

// Self-checking testbench of namtick_cal around a behavioural VCO.
// +cases=reset runs the reset test alone, +cases=ready adds late ready and the brown-outs,
// +cases=wake adds sleep and wake, and anything else runs every case.

module tb_namtick_cal #(
    parameter int START = 1024,
    parameter int SETTLE = 16,
    parameter int WINDOW = 64,
    parameter int WAKE = 1024
);

    localparam real F_TARGET = 16.0e6;
    localparam real F_MAX = 120.0e6;
    localparam real F_STOPPED = 1.0e4;
    localparam real TARGET_COUNT = 16.0 * WINDOW;

    // On the transistor bench's 2 us ramp the loop has settled about 13 us after ready.
    localparam real SLOW_START_TIME = 13.0e3;

    // Wake on the longest allowed ramp: ready rises at 1.0 V on the way to 1.95 V, and the clock
    // runs up to 17 MHz for 20 us of settling after the ramp.
    localparam real WAKE_RAMP = 20.0e3;
    localparam real WAKE_READY_SHARE = 1.0 / 1.95;
    localparam real WAKE_SETTLE = 20.0e3;
    localparam real F_SETTLING = 17.0e6;

    // On a 1 ms ramp to 1.95 V, ready rises at 1.0 V with 487 us of ramp
    // left, and the clock runs about 1% fast until the ramp ends.
    localparam real DRIFT = 1.01;
    localparam real DRIFT_TIME = 500.0e3;

    // A 4 us window counts 64 cycles, so one count is 1.6% of the target.
    // The short-window build uses a 12% code step to keep the nearer code
    // decidable against a count of error on each side. The 0.7% step of the
    // product is kept for 64 us windows, where one step is 7 counts.
    localparam real STEP = (WINDOW < 16) ? 0.12 : 0.007;

    logic       ref_clk = 1'b0;
    logic       vco_clk = 1'b0;
    logic       reset_n = 1'b1;
    logic       ready = 1'b0;
    wire        lock;
    wire  [6:0] code;

    namtick_cal #(
        .START (START),
        .SETTLE(SETTLE),
        .WINDOW(WINDOW),
        .WAKE  (WAKE)
    ) dut (
        .ref_clk(ref_clk),
        .reset_n(reset_n),
        .vco_clk(vco_clk),
        .ready  (ready),
        .lock   (lock),
        .code   (code)
    );

    int   failures = 0;
    int   checks = 0;
    int   unknown_outputs = 0;

    // Behavioural VCO
    real  target_position = 64.0;
    bit   vco_on = 1'b0;
    bit   ramping = 1'b0;
    real  ramp_start = 0.0;
    real  ramp_time = 20.0e3;
    real  settle_end = 0.0;
    real  drift_end = 0.0;

    function automatic real freq_of_code(input real position, input int value);
        real f;
        f = F_TARGET * ((1.0 + STEP) ** (position - value));
        if (f > F_MAX)
            f = F_MAX;
        return f;
    endfunction

    function automatic real vco_freq();
        real f, share;
        if (!vco_on || $isunknown(code))
            return 0.0;
        f = freq_of_code(target_position, code);
        if ($realtime < settle_end)
            f = F_SETTLING;
        else if ($realtime < drift_end)
            f = f * DRIFT;
        if (ramping) begin
            share = ($realtime - ramp_start) / ramp_time;
            if (share < 1.0)
                f = f * share;
        end
        return f;
    endfunction

    // The phase is stepped every 50 ns at most so that a slow or ramping
    // VCO follows its frequency instead of sleeping through a long period.
    real  phase = 0.0;

    always begin
        real f, remaining;
        f = vco_freq();
        if (f < F_STOPPED) begin
            #50;
        end else begin
            remaining = 1.0e9 * (0.5 - phase) / f;
            if (remaining <= 50.0) begin
                #(remaining);
                phase = 0.0;
                vco_clk = ~vco_clk;
            end else begin
                #50;
                phase = phase + 50.0e-9 * f;
            end
        end
    end

    // 1 MHz reference
    bit ref_run = 1'b0;

    always begin
        if (ref_run)
            #500 ref_clk = ~ref_clk;
        else
            #100;
    end

    // Checks
    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) begin
            $display("PASS: %s", what);
        end else begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    task automatic count_unknown(input string when);
        int unknown;
        unknown = 0;
        if ($isunknown(lock))
            unknown++;
        for (int i = 0; i < 7; i++)
            if ($isunknown(code[i]))
                unknown++;
        unknown_outputs += unknown;
        check(unknown == 0, $sformatf("%0d unknown output bits %s", unknown, when));
    endtask

    function automatic int nearer_code(input real position);
        int low, high;
        low = $floor(position);
        if (low < 0)
            return 0;
        if (low >= 127)
            return 127;
        high = low + 1;
        if (freq_of_code(position, low) - F_TARGET <= F_TARGET - freq_of_code(position, high))
            return low;
        return high;
    endfunction

    // Expected lock only where the nearer code lies clearly inside or
    // outside the tolerance, at least one count away from its edge.
    task automatic check_lock(input real position, input int expected_code, input string name);
        real distance;
        distance = freq_of_code(position, expected_code) / F_TARGET * TARGET_COUNT - TARGET_COUNT;
        if (distance < 0.0)
            distance = -distance;
        if (distance <= dut.TOLERANCE - 1.0)
            check(lock === 1'b1, $sformatf("%s: lock high, nearer code %.1f counts off", name, distance));
        else if (distance >= dut.TOLERANCE + 1.0)
            check(lock === 1'b0, $sformatf("%s: lock low, nearer code %.1f counts off", name, distance));
    endtask

    real search_time;

    initial search_time = 1.0e3 * (START + 8 * (SETTLE + WINDOW + 10) + SETTLE + 20);

    task automatic restart();
        ready = 1'b0;
        vco_on = 1'b0;
        ramping = 1'b0;
        settle_end = 0.0;
        drift_end = 0.0;
        #1000 reset_n = 1'b0;
        #2000 reset_n = 1'b1;
        #1000;
    endtask

    task automatic run_search(input real position, input string name);
        int expected;
        target_position = position;
        expected = nearer_code(position);
        restart();
        ready = 1'b1;
        vco_on = 1'b1;
        #(search_time);
        check(code === 7'(expected), $sformatf("%s: target at %.2f, code %0d, expected %0d",
                                               name, position, code, expected));
        check_lock(position, expected, name);
    endtask

    // Reset test
    task automatic reset_test();
        reset_n = 1'b1;
        #10 reset_n = 1'b0;
        #0.001 count_unknown("after reset_n fell, before any clock edge");
        check(lock === 1'b0, "lock low in reset");
        #1000 reset_n = 1'b1;
        ref_run = 1'b1;
        target_position = 40.6;
        ready = 1'b1;
        vco_on = 1'b1;
        #(1.0e3 * (START + 3 * (SETTLE + WINDOW)));
        #123.4 reset_n = 1'b0;
        #0.001 count_unknown("after reset_n fell during a search");
        check(lock === 1'b0 && code === 7'd64, "lock low and code 64 at once in reset");
        #2000 reset_n = 1'b1;
        #(search_time);
        #0.001 count_unknown("after a finished search");
        #311.7 reset_n = 1'b0;
        #0.001 count_unknown("after reset_n fell with the code frozen");
    endtask

    // Slow start
    task automatic slow_start(input real position);
        int expected;
        target_position = position;
        expected = nearer_code(position);
        restart();
        ready = 1'b1;
        vco_on = 1'b1;
        ramping = 1'b1;
        ramp_start = $realtime;
        ramp_time = SLOW_START_TIME;
        #(search_time);
        check(code === 7'(expected), $sformatf("slow start: code %0d, expected %0d", code, expected));
    endtask

    // Late ready
    bit   watching = 1'b0;
    bit   early_window = 1'b0;

    always @(posedge dut.window)
        if (watching && !ready)
            early_window = 1'b1;

    always @(code)
        if (watching && !ready && reset_n)
            early_window = 1'b1;

    task automatic late_ready(input real position);
        int expected;
        target_position = position;
        expected = nearer_code(position);
        restart();
        watching = 1'b1;
        early_window = 1'b0;
        #700.0e3;
        check(!early_window, "late ready: no trial before ready");
        check(lock === 1'b0, "late ready: lock low while ready is low");
        watching = 1'b0;
        ready = 1'b1;
        vco_on = 1'b1;
        #(search_time);
        check(code === 7'(expected), $sformatf("late ready: code %0d, expected %0d", code, expected));
    endtask

    // Missing reference
    bit   code_moved = 1'b0;
    bit   lock_rose = 1'b0;
    bit   stalled = 1'b0;

    always @(code)
        if (stalled)
            code_moved = 1'b1;

    always @(posedge lock)
        if (stalled)
            lock_rose = 1'b1;

    task automatic stopped_reference(input real position);
        int expected;
        target_position = position;
        expected = nearer_code(position);
        restart();
        ready = 1'b1;
        vco_on = 1'b1;
        #(1.0e3 * (START + 3 * (SETTLE + WINDOW) + WINDOW / 2));
        ref_run = 1'b0;
        stalled = 1'b1;
        code_moved = 1'b0;
        lock_rose = 1'b0;
        #(search_time);
        check(!code_moved, "stopped reference: code holds");
        check(!lock_rose && lock === 1'b0, "stopped reference: lock stays low");
        stalled = 1'b0;
        ref_run = 1'b1;
        #(search_time);
        check(code === 7'(expected), $sformatf("stopped reference: resumed to code %0d, expected %0d",
                                               code, expected));
    endtask

    // Frozen code
    task automatic frozen(input real position);
        logic [6:0] held;
        run_search(position, "frozen");
        held = code;
        code_moved = 1'b0;
        stalled = 1'b1;
        ready = 1'b0;
        #(20.0e3);
        ready = 1'b1;
        target_position = position + 20.0;
        #(search_time);
        stalled = 1'b0;
        check(!code_moved && code === held, "frozen: code holds through ready and VCO changes");
    endtask

    // Later lock
    logic [6:0] code_last = 7'bx;
    logic [6:0] code_previous = 7'bx;
    real  code_time = 0.0;
    real  lock_time = 0.0;

    always @(code) begin
        code_previous = code_last;
        code_last = code;
        code_time = $realtime;
    end

    always @(posedge lock)
        lock_time = $realtime;

    // The last trial, code+1, is dropped here, so the final choice steps the code back.
    task automatic later_lock(input real position);
        int expected;
        real gap;
        lock_time = 0.0;
        run_search(position, "later lock");
        expected = nearer_code(position);
        check(code_previous === 7'(expected + 1),
              $sformatf("later lock: final choice stepped from %0d to %0d", code_previous, code));
        gap = lock_time - code_time;
        check(lock_time > 0.0 && gap > 1.0e3 * SETTLE - 1.0 && gap < 1.0e3 * SETTLE + 1.0,
              $sformatf("later lock: lock rose %.1f ns after the final code", gap));
    endtask

    // Brown-out inside a window
    bit   cut_watch = 1'b0;
    bit   cut_decided = 1'b0;
    logic [6:0] cut_code;
    bit   first_pending = 1'b0;
    logic [6:0] first_code;
    int   lock_rises = 0;
    bit   new_search = 1'b0;
    int   new_windows = 0;
    real  window_end = 0.0;

    always @(code)
        if (cut_watch && code !== cut_code && code !== 7'd64)
            cut_decided = 1'b1;

    always @(posedge dut.window) begin
        if (first_pending) begin
            first_code = code;
            first_pending = 1'b0;
            cut_watch = 1'b0;
            new_search = 1'b1;
        end
        if (new_search)
            new_windows++;
    end

    always @(negedge dut.window)
        if (new_search)
            window_end = $realtime;

    always @(posedge lock)
        lock_rises++;

    // ready drops 0.1 us into the third window, or the reference stops there and ready drops
    // 1 us later. The VCO stops 1 us after ready, and the reference comes back last.
    task automatic brown_out(input real position, input bit reference);
        string name;
        int expected;
        real gap;
        name = reference ? "brown-out" : "brown-out without reference";
        target_position = position;
        expected = nearer_code(position);
        restart();
        ready = 1'b1;
        vco_on = 1'b1;
        repeat (3) @(posedge dut.window);
        #100;
        cut_code = code;
        cut_decided = 1'b0;
        cut_watch = 1'b1;
        lock_rises = 0;
        if (!reference) begin
            ref_run = 1'b0;
            #1000;
        end

        ready = 1'b0;
        #1000 vco_on = 1'b0;
        if (reference) begin
            #1100;
            check(dut.window === 1'b0 && code === 7'd64,
                  $sformatf("%s: window closed and code 64 two reference cycles after ready fell, code %0d",
                            name, code));
            watching = 1'b1;
            early_window = 1'b0;
            #20.0e3;
            check(!early_window && lock === 1'b0,
                  $sformatf("%s: no trial and lock low while ready is low", name));
            watching = 1'b0;
        end else begin
            #20.0e3;
            check(code === cut_code && lock === 1'b0,
                  $sformatf("%s: lock low and code %0d held while ready is low", name, code));
        end

        ready = 1'b1;
        vco_on = 1'b1;
        if (!reference) begin
            #20.0e3;
            check(code === cut_code && lock === 1'b0,
                  $sformatf("%s: lock low and code %0d held until the reference is back", name, code));
            ref_run = 1'b1;
        end
        first_code = 7'bx;
        first_pending = 1'b1;
        new_windows = 0;
        #(search_time);
        first_pending = 1'b0;
        cut_watch = 1'b0;
        new_search = 1'b0;

        check(!cut_decided, $sformatf("%s: no decision from the cut window", name));
        check(first_code === 7'd64, $sformatf("%s: search again from code %0d", name, first_code));
        check(code === 7'(expected), $sformatf("%s: code %0d, expected %0d", name, code, expected));
        gap = lock_time - window_end;
        check(lock === 1'b1 && lock_rises == 1 && new_windows >= 7 && gap > 0.0
              && gap < 1.0e3 * (2 * SETTLE + WINDOW),
              $sformatf("%s: lock rose %0d times, %.1f us after the last of %0d new windows",
                        name, lock_rises, gap / 1.0e3, new_windows));
    endtask

    // ready drops for 0.2 us between two reference edges inside the third window, shorter than a
    // reference cycle, as a brief brown-out of vdda would drop it
    task automatic short_drop(input real position);
        int expected;
        target_position = position;
        expected = nearer_code(position);
        restart();
        ready = 1'b1;
        vco_on = 1'b1;
        repeat (3) @(posedge dut.window);
        @(posedge ref_clk);
        #300;
        cut_code = code;
        cut_decided = 1'b0;
        cut_watch = 1'b1;
        lock_rises = 0;
        first_code = 7'bx;
        first_pending = 1'b1;
        new_windows = 0;
        ready = 1'b0;
        #200 ready = 1'b1;
        #(search_time);
        first_pending = 1'b0;
        cut_watch = 1'b0;
        new_search = 1'b0;

        check(!cut_decided, "short drop: no decision from the cut window");
        check(first_code === 7'd64, $sformatf("short drop: search again from code %0d", first_code));
        check(code === 7'(expected), $sformatf("short drop: code %0d, expected %0d", code, expected));
        check(lock === 1'b1 && lock_rises == 1 && new_windows >= 7,
              $sformatf("short drop: lock rose %0d times after %0d new windows", lock_rises,
                        new_windows));
    endtask

    // Sleep and wake
    bit   sleeping = 1'b0;
    bit   wake_trial = 1'b0;
    bit   lock_asleep = 1'b0;
    bit   counting_wake = 1'b0;
    int   wake_cycles = 0;

    always @(posedge dut.window)
        if (sleeping)
            wake_trial = 1'b1;

    always @(code)
        if (sleeping)
            wake_trial = 1'b1;

    always @(posedge lock)
        if (sleeping && !ready)
            lock_asleep = 1'b1;

    always @(posedge vco_clk)
        if (counting_wake && lock !== 1'b1)
            wake_cycles++;

    task automatic sleep(input string name);
        lock_asleep = 1'b0;
        ready = 1'b0;
        #1 check(lock === 1'b0, $sformatf("%s: lock low 1 ns after ready fell", name));
        #1000 vco_on = 1'b0;
        #100.0e3;
        check(!lock_asleep && lock === 1'b0, $sformatf("%s: lock low while ready is low", name));
    endtask

    task automatic wake(input string name);
        real woke, ramp_end;
        ramping = 1'b1;
        ramp_start = $realtime;
        ramp_time = WAKE_RAMP;
        ramp_end = ramp_start + WAKE_RAMP;
        settle_end = ramp_end + WAKE_SETTLE;
        vco_on = 1'b1;
        #(WAKE_READY_SHARE * WAKE_RAMP);

        woke = $realtime;
        wake_cycles = 0;
        counting_wake = 1'b1;
        lock_time = 0.0;
        ready = 1'b1;
        while (lock !== 1'b1 && $realtime - woke < 4.0 * WAKE / F_TARGET * 1.0e9)
            #100;
        counting_wake = 1'b0;
        ramping = 1'b0;
        check(lock === 1'b1 && wake_cycles == WAKE,
              $sformatf("%s: lock rose after %0d VCO cycles from ready, %0d expected",
                        name, wake_cycles, WAKE));
        if (lock_time > woke)
            check(lock_time - ramp_end >= WAKE_SETTLE,
                  $sformatf("%s: lock low through start-up, rose %.1f us after ready and %.1f us after the ramp",
                            name, (lock_time - woke) / 1.0e3, (lock_time - ramp_end) / 1.0e3));
        else
            check(1'b0, $sformatf("%s: lock low through start-up, but lock never rose", name));
    endtask

    task automatic sleep_wake(input real position);
        logic [6:0] held;
        run_search(position, "sleep and wake");
        held = code;
        check(lock === 1'b1, "sleep and wake: lock high before sleep");

        // The reference is gone once the search is over.
        ref_run = 1'b0;
        #5000;
        sleeping = 1'b1;
        wake_trial = 1'b0;
        sleep("sleep");
        wake("wake");
        #(search_time);
        check(!wake_trial && code === held,
              $sformatf("wake: code %0d kept, no trial", code));

        // A reference at wake must not start a search either.
        ref_run = 1'b1;
        sleep("second sleep");
        wake("wake with a reference");
        #(search_time);
        check(!wake_trial && code === held && lock === 1'b1,
              $sformatf("wake with a reference: code %0d kept, no trial, lock high", code));
        sleeping = 1'b0;
    endtask

    // Drifting count
    task automatic drifting_count(input real position);
        int expected;
        target_position = position;
        expected = nearer_code(position);
        restart();
        ready = 1'b1;
        vco_on = 1'b1;
        drift_end = $realtime + DRIFT_TIME;
        #(search_time);
        check(code === 7'(expected), $sformatf("drifting count: code %0d, expected %0d",
                                               code, expected));
    endtask

    string cases;

    initial begin
        if (!$value$plusargs("cases=%s", cases))
            cases = "all";
        $display("parameters START %0d SETTLE %0d WINDOW %0d WAKE %0d TOLERANCE %0d step %.3f",
                 START, SETTLE, WINDOW, WAKE, dut.TOLERANCE, STEP);

        reset_test();

        if (cases == "ready") begin
            late_ready(91.3);
            brown_out(45.05, 1'b1);
            brown_out(77.95, 1'b0);
            short_drop(29.95);
        end else if (cases == "wake") begin
            sleep_wake(64.05);
        end else if (cases != "reset") begin
            run_search(3.95, "pair 3-4, 4 nearer");
            run_search(3.25, "pair 3-4, 3 nearer");
            run_search(0.30, "pair 0-1, 0 nearer");
            run_search(0.75, "pair 0-1, 1 nearer");
            run_search(126.70, "pair 126-127, 127 nearer");
            run_search(126.25, "pair 126-127, 126 nearer");
            run_search(128.50, "every trial kept");
            run_search(-2.0, "every trial dropped, code 0 far off");
            run_search(64.4, "mid range");
            slow_start(64.9);
            late_ready(91.3);
            brown_out(45.05, 1'b1);
            brown_out(77.95, 1'b0);
            short_drop(29.95);
            stopped_reference(58.2);
            frozen(17.9);
            later_lock(40.2);
            sleep_wake(64.05);
            drifting_count(63.3);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
