`timescale 1ns / 1fs

// Self-checking testbench of namtick_cal around the real-number model of the core.
// +cases=pairs runs the searches beside codes 0, 3 and 126 alone.

module tb_namtick_model #(
    parameter int START = 1024,
    parameter int SETTLE = 16,
    parameter int WINDOW = 64,
    parameter int WAKE = 1024
);

    localparam real SUPPLY = 1.8;
    localparam real POWER_RAMP = 10.0e3;
    localparam real SLOW_RAMP = 1.0e6;
    localparam real WAKE_RAMP = 20.0e3;
    localparam real READY_LIMIT = 100.0e3;
    localparam real STALL = 200.0e3;
    localparam real TARGET_COUNT = 16.0 * WINDOW;

    // When lock rises at wake the clock must be this close to its frozen frequency.
    localparam real SETTLED = 1.0e-3;

    // Simulated time at which the run is abandoned, far beyond every case together
    localparam real TIME_LIMIT = 500.0e6;

    real        vdda = 0.0;
    logic       ref_clk = 1'b0;
    logic       reset_n = 1'b1;
    logic       vco_pass = 1'b1;
    wire        clk_out;
    wire        ready;
    wire        vco_clk;
    wire        lock;
    wire  [6:0] code;

    namtick_model core (
        .vdda   (vdda),
        .code   (code),
        .clk_out(clk_out),
        .ready  (ready)
    );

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

    // The model's clock stops only with vdda, so a VCO that stops while ready
    // stays high is its clock held off on the way into the logic.
    assign vco_clk = clk_out & vco_pass;

    int   failures = 0;
    int   checks = 0;

    // Lock point of each code
    real  code_frequency[128];

    function automatic real balance(input real f, input int value);
        return core.switched_charge(f, SUPPLY, 7'(value)) - core.resistor_charge(f, SUPPLY);
    endfunction

    task automatic find_curve();
        real low, high, middle;
        for (int value = 0; value < 128; value++) begin
            if (balance(core.f_min, value) >= 0.0 || balance(core.f_max, value) <= 0.0)
                $fatal(1, "tb_namtick_model: code %0d has no lock point between %g and %g Hz",
                       value, core.f_min, core.f_max);
            low = $ln(core.f_min);
            high = $ln(core.f_max);
            repeat (60) begin
                middle = 0.5 * (low + high);
                if (balance($exp(middle), value) > 0.0)
                    high = middle;
                else
                    low = middle;
            end
            code_frequency[value] = $exp(0.5 * (low + high));
        end
    endtask

    // Geometric between two codes, and beyond the ends by the end step
    function automatic real frequency_at(input real position);
        int low;
        low = $floor(position);
        if (low < 0)
            low = 0;
        if (low > 126)
            low = 126;
        return code_frequency[low] * ((code_frequency[low + 1] / code_frequency[low]) ** (position - low));
    endfunction

    // Reference from the target
    real  f_target = 16.0e6;
    real  ref_period = 1000.0;
    bit   ref_run = 1'b0;

    task automatic set_target(input real position);
        f_target = frequency_at(position);
        ref_period = 1.0e9 * dut.RATIO / f_target;
    endtask

    always begin
        if (ref_run)
            #(ref_period / 2.0) ref_clk = ~ref_clk;
        else
            #100;
    end

    function automatic real count_at(input int value);
        return code_frequency[value] / f_target * TARGET_COUNT;
    endfunction

    function automatic int nearer_code(input real position);
        int low;
        low = $floor(position);
        if (low < 0)
            return 0;
        if (low >= 127)
            return 127;
        if (code_frequency[low] - f_target <= f_target - code_frequency[low + 1])
            return low;
        return low + 1;
    endfunction

    function automatic real search_time();
        return ref_period * (START + 8 * (SETTLE + WINDOW + 10) + SETTLE + 20);
    endfunction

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

    // Expected lock only where the nearer code lies clearly inside or
    // outside the tolerance, at least one count away from its edge.
    task automatic check_lock(input int expected_code, input string name);
        real distance;
        distance = count_at(expected_code) - TARGET_COUNT;
        if (distance < 0.0)
            distance = -distance;
        if (distance <= dut.TOLERANCE - 1.0)
            check(lock === 1'b1, $sformatf("%s: lock high, nearer code %.1f counts off", name, distance));
        else if (distance >= dut.TOLERANCE + 1.0)
            check(lock === 1'b0, $sformatf("%s: lock low, nearer code %.1f counts off", name, distance));
    endtask

    task automatic check_code(input int expected, input string name);
        check(code === 7'(expected), $sformatf("%s: code %0d, expected %0d", name, code, expected));
    endtask

    // Supply
    real  ready_time = 0.0;

    always @(posedge ready)
        ready_time = $realtime;

    task automatic ramp_supply(input real level, input real duration);
        real from;
        from = vdda;
        for (int step = 1; step <= 100; step++) begin
            #(duration / 100.0);
            vdda = from + (level - from) * step / 100.0;
        end
    endtask

    task automatic wait_ready(input string name);
        fork
            wait (ready === 1'b1);
            #(READY_LIMIT);
        join_any
        disable fork;
        if (ready !== 1'b1)
            check(1'b0, $sformatf("%s: ready still low %.0f us after vdda reached %.2f V",
                                  name, READY_LIMIT / 1.0e3, vdda));
    endtask

    task automatic power_up(input string name, input real duration);
        ramp_supply(SUPPLY, duration);
        wait_ready(name);
    endtask

    task automatic restart(input real position);
        set_target(position);
        vco_pass = 1'b1;
        vdda = 0.0;
        #1000 reset_n = 1'b0;
        #2000 reset_n = 1'b1;
        #1000;
    endtask

    task automatic run_search(input real position, input string name);
        int expected;
        restart(position);
        expected = nearer_code(position);
        power_up(name, POWER_RAMP);
        #(search_time());
        check(code === 7'(expected), $sformatf("%s: target at %.2f, code %0d, expected %0d",
                                               name, position, code, expected));
        check_lock(expected, name);
    endtask

    // Slow supply ramp, ready rising part of the way up
    task automatic slow_ramp(input real position);
        int expected;
        restart(position);
        expected = nearer_code(position);
        power_up("slow ramp", SLOW_RAMP);
        #(search_time());
        check_code(expected, "slow ramp");
        check_lock(expected, "slow ramp");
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
        restart(position);
        expected = nearer_code(position);
        watching = 1'b1;
        early_window = 1'b0;
        #700.0e3;
        check(!early_window, "late ready: no trial before ready");
        check(lock === 1'b0, "late ready: lock low while ready is low");
        watching = 1'b0;
        power_up("late ready", POWER_RAMP);
        #(search_time());
        check_code(expected, "late ready");
    endtask

    // ready drops half way through the start wait, so the wait must begin again.
    task automatic drop_in_wait(input real position);
        int expected;
        real gap, shortest;
        restart(position);
        expected = nearer_code(position);
        power_up("drop in the wait", POWER_RAMP);
        #(START / 2 * ref_period);
        vdda = 0.0;
        #500 vdda = SUPPLY;
        wait_ready("drop in the wait");
        @(posedge dut.window);
        gap = $realtime - ready_time;
        shortest = (START + SETTLE) * ref_period;
        check(gap >= shortest && gap < shortest + 4.0 * ref_period,
              $sformatf("drop in the wait: first window %.1f us after ready rose again, %.1f us at least",
                        gap / 1.0e3, shortest / 1.0e3));
        #(search_time());
        check_code(expected, "drop in the wait");
        check_lock(expected, "drop in the wait");
    endtask

    // Missing reference and stopped VCO
    bit   code_moved = 1'b0;
    bit   lock_rose = 1'b0;
    bit   stalled = 1'b0;
    bit   stall_window = 1'b0;

    always @(code)
        if (stalled)
            code_moved = 1'b1;

    always @(posedge lock)
        if (stalled)
            lock_rose = 1'b1;

    always @(posedge dut.window)
        if (stalled)
            stall_window = 1'b1;

    // The reference stops in the fourth window, whose trial (code 56) is kept
    // at this target anyway, so the search can still end on the nearer code.
    task automatic stopped_reference(input real position);
        int expected;
        restart(position);
        expected = nearer_code(position);
        power_up("stopped reference", POWER_RAMP);
        repeat (4) @(posedge dut.window);
        #(WINDOW / 2 * ref_period);
        ref_run = 1'b0;
        stalled = 1'b1;
        code_moved = 1'b0;
        lock_rose = 1'b0;
        #(search_time());
        check(!code_moved, "stopped reference: code holds");
        check(!lock_rose && lock === 1'b0, "stopped reference: lock stays low");
        stalled = 1'b0;
        ref_run = 1'b1;
        #(search_time());
        check(code === 7'(expected), $sformatf("stopped reference: resumed to code %0d, expected %0d",
                                               code, expected));
    endtask

    // The clock stops half way through the first window, whose trial (code 64)
    // is dropped at this target anyway. The gate opens and closes while
    // clk_out is low to avoid a short pulse.
    task automatic stopped_vco(input real position);
        int expected;
        restart(position);
        expected = nearer_code(position);
        power_up("stopped VCO", POWER_RAMP);
        @(posedge dut.window);
        #(WINDOW / 2 * ref_period);
        @(negedge clk_out) vco_pass = 1'b0;
        stalled = 1'b1;
        code_moved = 1'b0;
        lock_rose = 1'b0;
        stall_window = 1'b0;
        #(STALL);
        check(!code_moved && !stall_window && !lock_rose && lock === 1'b0,
              $sformatf("stopped VCO: code %0d held, no new window and lock low with ready high", code));
        stalled = 1'b0;
        @(negedge clk_out) vco_pass = 1'b1;
        #(search_time());
        check(code === 7'(expected), $sformatf("stopped VCO: resumed to code %0d, expected %0d",
                                               code, expected));
        check_lock(expected, "stopped VCO");
    endtask

    // Later lock
    logic [6:0] code_last = 7'bx;
    logic [6:0] code_previous = 7'bx;
    real  code_time = 0.0;
    real  lock_time = 0.0;
    real  lock_frequency = 0.0;

    always @(code) begin
        code_previous = code_last;
        code_last = code;
        code_time = $realtime;
    end

    // clk_out over its last 16 periods
    real  edge_time[17];
    int   edges = 0;

    always @(posedge clk_out) begin
        edge_time[edges % 17] = $realtime;
        edges++;
    end

    function automatic real recent_frequency();
        if (edges < 17)
            return 0.0;
        return 16.0e9 / (edge_time[(edges - 1) % 17] - edge_time[edges % 17]);
    endfunction

    always @(posedge lock) begin
        lock_time = $realtime;
        lock_frequency = recent_frequency();
    end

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
        check(lock_time > 0.0 && gap > SETTLE * ref_period - 1.0 && gap < SETTLE * ref_period + 1.0,
              $sformatf("later lock: lock rose %.1f ns after the final code, %.1f ns expected",
                        gap, SETTLE * ref_period));
    endtask

    // Reset during a search, and brown-outs inside a window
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

    task automatic watch_new_search();
        first_code = 7'bx;
        first_pending = 1'b1;
        new_windows = 0;
    endtask

    task automatic end_watch();
        first_pending = 1'b0;
        cut_watch = 1'b0;
        new_search = 1'b0;
    endtask

    task automatic reset_during_search(input real position);
        int expected;
        restart(position);
        expected = nearer_code(position);
        power_up("reset during a search", POWER_RAMP);
        repeat (3) @(posedge dut.window);
        #(WINDOW / 2 * ref_period);
        reset_n = 1'b0;
        #0.001;
        check(lock === 1'b0 && code === 7'd64,
              $sformatf("reset during a search: lock low and code 64 at once, lock %b and code %b",
                        lock, code));
        #2000 reset_n = 1'b1;
        watch_new_search();
        #(search_time());
        end_watch();
        check(first_code === 7'd64, $sformatf("reset during a search: search again from code %0d",
                                              first_code));
        check_code(expected, "reset during a search");
        check_lock(expected, "reset during a search");
    endtask

    // vdda collapses 0.1 us into the third window, or the reference stops
    // there and vdda collapses one reference cycle later. The reference comes
    // back last.
    task automatic brown_out(input real position, input bit reference);
        string name;
        int expected;
        real gap;
        name = reference ? "brown-out" : "brown-out without reference";
        restart(position);
        expected = nearer_code(position);
        power_up(name, POWER_RAMP);
        repeat (3) @(posedge dut.window);
        #100;
        cut_code = code;
        cut_decided = 1'b0;
        cut_watch = 1'b1;
        lock_rises = 0;
        if (!reference) begin
            ref_run = 1'b0;
            #(ref_period);
        end

        vdda = 0.0;
        if (reference) begin
            #(2.1 * ref_period);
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

        power_up(name, POWER_RAMP);
        if (!reference) begin
            #20.0e3;
            check(code === cut_code && lock === 1'b0,
                  $sformatf("%s: lock low and code %0d held until the reference is back", name, code));
            ref_run = 1'b1;
        end
        watch_new_search();
        #(search_time());
        end_watch();

        check(!cut_decided, $sformatf("%s: no decision from the cut window", name));
        check(first_code === 7'd64, $sformatf("%s: search again from code %0d", name, first_code));
        check_code(expected, name);
        gap = lock_time - window_end;
        check(lock === 1'b1 && lock_rises == 1 && new_windows >= 7 && gap > 0.0
              && gap < ref_period * (2 * SETTLE + WINDOW),
              $sformatf("%s: lock rose %0d times, %.1f us after the last of %0d new windows",
                        name, lock_rises, gap / 1.0e3, new_windows));
    endtask

    // Sleep and wake
    bit   sleeping = 1'b0;
    bit   wake_trial = 1'b0;
    bit   lock_asleep = 1'b0;
    bit   wake_armed = 1'b0;
    bit   counting_wake = 1'b0;
    int   wake_cycles = 0;
    real  woke = 0.0;

    always @(posedge dut.window)
        if (sleeping)
            wake_trial = 1'b1;

    always @(code)
        if (sleeping)
            wake_trial = 1'b1;

    always @(posedge lock)
        if (sleeping && !ready)
            lock_asleep = 1'b1;

    always @(posedge ready)
        if (wake_armed) begin
            wake_armed = 1'b0;
            counting_wake = 1'b1;
            woke = $realtime;
        end

    always @(posedge vco_clk)
        if (counting_wake && lock !== 1'b1)
            wake_cycles++;

    task automatic sleep(input string name);
        lock_asleep = 1'b0;
        fork
            ramp_supply(0.0, 1.0e3);
            begin
                @(negedge ready);
                #1 check(lock === 1'b0, $sformatf("%s: lock low 1 ns after ready fell", name));
            end
        join
        #100.0e3;
        check(!lock_asleep && lock === 1'b0, $sformatf("%s: lock low while ready is low", name));
    endtask

    task automatic wake(input string name, input logic [6:0] held);
        real error;
        wake_cycles = 0;
        lock_time = 0.0;
        woke = 0.0;
        wake_armed = 1'b1;
        power_up(name, WAKE_RAMP);
        while (lock !== 1'b1 && $realtime - woke < 4.0e9 * WAKE / code_frequency[held])
            #100;
        wake_armed = 1'b0;
        counting_wake = 1'b0;
        check(lock === 1'b1 && wake_cycles == WAKE,
              $sformatf("%s: lock rose after %0d clk_out cycles from ready, %0d expected",
                        name, wake_cycles, WAKE));
        if (lock_time > woke) begin
            error = lock_frequency / code_frequency[held] - 1.0;
            check(error < SETTLED && error > -SETTLED,
                  $sformatf("%s: clock settled when lock rose %.1f us after ready, %.3f%% from its lock point",
                            name, (lock_time - woke) / 1.0e3, 100.0 * error));
        end else begin
            check(1'b0, $sformatf("%s: clock settled when lock rose, but lock never rose", name));
        end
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
        wake("wake", held);
        #(search_time());
        check(!wake_trial && code === held, $sformatf("wake: code %0d kept, no trial", code));

        // A reference at wake must not start a search either.
        ref_run = 1'b1;
        sleep("second sleep");
        wake("wake with a reference", held);
        #(search_time());
        check(!wake_trial && code === held && lock === 1'b1,
              $sformatf("wake with a reference: code %0d kept, no trial, lock high", code));
        sleeping = 1'b0;
    endtask

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "tb_namtick_model: still running after %.0f ms", TIME_LIMIT / 1.0e6);
    end

    string cases;

    initial begin
        if (!$value$plusargs("cases=%s", cases))
            cases = "all";

        // the model reads its parameters at time zero
        #1;
        find_curve();
        $display("parameters START %0d SETTLE %0d WINDOW %0d WAKE %0d TOLERANCE %0d, lock points %.4f MHz at code 0 and %.4f MHz at code 127",
                 START, SETTLE, WINDOW, WAKE, dut.TOLERANCE, code_frequency[0] / 1.0e6,
                 code_frequency[127] / 1.0e6);
        ref_run = 1'b1;

        run_search(3.95, "pair 3-4, 4 nearer");
        run_search(3.25, "pair 3-4, 3 nearer");
        run_search(0.30, "pair 0-1, 0 nearer");
        run_search(0.75, "pair 0-1, 1 nearer");
        run_search(126.70, "pair 126-127, 127 nearer");
        run_search(126.25, "pair 126-127, 126 nearer");
        if (cases != "pairs") begin
            run_search(129.5, "every trial kept, code 127 far off");
            run_search(-2.0, "every trial dropped, code 0 far off");
            run_search(64.4, "mid range");
            slow_ramp(63.3);
            late_ready(91.3);
            drop_in_wait(45.6);
            brown_out(45.05, 1'b1);
            brown_out(77.95, 1'b0);
            reset_during_search(40.6);
            stopped_reference(58.2);
            stopped_vco(58.2);
            later_lock(40.2);
            sleep_wake(64.05);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
