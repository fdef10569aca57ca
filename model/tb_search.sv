`timescale 1ns / 1fs

// The search logic against the model: power-up, the search, then the frozen frequency.
// With +code=N the code lines are held at N and no search runs.

module tb_search #(
    parameter int START = 7,
    parameter int SETTLE = 4,
    parameter int WINDOW = 4
);

    real vdda;
    logic ref_clk, reset_n, lock;
    logic [6:0] cal_code, code;
    logic clk_out, ready;

    real supply, ramp_ns, ref_ns, measure_ns, timeout_ns;
    int held_code;
    bit hold;

    namtick_model core (.vdda(vdda), .code(code), .clk_out(clk_out), .ready(ready));

    namtick_cal #(.START(START), .SETTLE(SETTLE), .WINDOW(WINDOW)) cal (
        .ref_clk(ref_clk), .reset_n(reset_n), .vco_clk(clk_out), .ready(ready),
        .lock(lock), .code(cal_code));

    assign code = hold ? 7'(held_code) : cal_code;

    // Supply ramp from zero
    initial begin
        if (!$value$plusargs("vdda=%g", supply)) $fatal(1, "tb_search: no +vdda");
        if (!$value$plusargs("ramp_ns=%g", ramp_ns)) ramp_ns = 2000.0;
        if (!$value$plusargs("ref_ns=%g", ref_ns)) ref_ns = 1000.0;
        if (!$value$plusargs("measure_ns=%g", measure_ns)) measure_ns = 6000.0;
        if (!$value$plusargs("timeout_ns=%g", timeout_ns)) timeout_ns = 5.0e6;
        hold = $value$plusargs("code=%d", held_code);
        vdda = 0.0;
        for (int step = 1; step <= 100; step++) begin
            #(ramp_ns / 100.0);
            vdda = supply * step / 100.0;
        end
    end

    // Reference and reset
    initial begin
        ref_clk = 1'b0;
        reset_n = 1'b1;
        #100 reset_n = 1'b0;
        #400 reset_n = 1'b1;
        #500;
        forever #(ref_ns / 2.0) ref_clk = ~ref_clk;
    end

    // Frozen frequency over whole divider cycles
    real first_edge, last_edge;
    int edges;
    bit measuring;

    always @(posedge clk_out) begin
        if (measuring) begin
            if (edges == 0) first_edge = $realtime;
            last_edge = $realtime;
            edges++;
        end
    end

    initial begin
        measuring = 0;
        edges = 0;
        if (hold) begin
            wait (ready);
            #(40000.0);
        end else begin
            fork
                wait (lock);
                #(timeout_ns);
            join_any
            // a search that never locks is a result, measured at its frozen code
            $display("lock = %0d", lock);
            if (lock) $display("lock_us = %.3f", $realtime / 1000.0);
        end
        @(posedge clk_out);
        measuring = 1;
        #(measure_ns);
        measuring = 0;
        while (edges % 16 != 1) @(posedge clk_out) begin
            last_edge = $realtime;
            edges++;
        end
        $display("code = %0d", code);
        $display("frequency_hz = %.6f", (edges - 1) / (last_edge - first_edge) * 1.0e9);
        $finish;
    end

endmodule
