`timescale 1ns / 1ps

// Successive-approximation search of the C_R code. Each of seven trials sets
// the code, waits SETTLE reference cycles and keeps its bit when the VCO
// counts more than RATIO*WINDOW cycles in WINDOW reference cycles, and the
// search freezes whichever of c and c+1 counted nearer, raising lock SETTLE
// cycles later. The first trial waits START cycles after ready so that the
// supply ramp has ended (two counts on one ramp would read the same error),
// and ready falling during the search starts it over from code 64. Once the
// code is frozen, lock falls with ready and rises at wake after WAKE VCO
// cycles, with no new search.

module namtick_cal #(
    // ready rises at 1.0 V or more, so 1024 us outlasts the rest of a 1 ms
    // ramp and the 30 us start-up after it.
    parameter int START = 1024,
    parameter int SETTLE = 16,
    parameter int WINDOW = 64,
    parameter int RATIO = 16,
    // Half a code step (0.35% of the target) plus one count of window
    // quantisation. The nearest code of a healthy range always meets it, and
    // a search pinned at either end of the range does not.
    parameter int TOLERANCE = (RATIO * WINDOW * 35 + 9999) / 10000 + 1,
    // The wake ramp of vdda lasts at most 20 us and ready rises no lower than
    // half way up it. The rest of the ramp and 20 us of settling at up to
    // 17 MHz take at most 510 cycles, so 1024 leaves as much again.
    parameter int WAKE = 1024
) (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       vco_clk,
    input  logic       ready,
    output logic       lock,
    output logic [6:0] code
);

    localparam int TARGET = RATIO * WINDOW;
    localparam int COUNT_BITS = $clog2(4 * TARGET);
    localparam int TIMER_BITS = $clog2(START + SETTLE + WINDOW + 1) + 1;
    localparam logic [COUNT_BITS-1:0] COUNT_TARGET = COUNT_BITS'(TARGET);
    localparam logic [6:0] CODE_START = 7'd64;
    localparam int WAKE_BITS = $clog2(WAKE + 1);
    localparam logic [WAKE_BITS-1:0] WAKE_LAST = WAKE_BITS'(WAKE - 1);

    typedef enum logic [2:0] {
        WAIT_READY,
        START_WAIT,
        SETTLING,
        COUNTING,
        READING,
        CHOOSING,
        FINAL,
        DONE
    } state_t;

    state_t state;
    logic   rst_meta, rst_ref_n;
    logic   ready_clear_n, ready_meta, ready_sync;
    logic   searching;
    logic   window;
    logic   ack_meta, ack_sync, ack_last, ack_seen;
    logic   en_meta, en_sync, en_return;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] vco_count;
    logic [COUNT_BITS-1:0] sample_meta, sample;
    logic [2:0] bit_index;
    logic       extra;
    logic [6:0] kept;
    logic       have_dropped;
    logic [COUNT_BITS-1:0] count_kept, count_dropped;
    logic       chosen_in_tolerance, in_tolerance;
    logic       settled;
    logic       first_wake;
    logic       ready_reset_n;
    logic [WAKE_BITS-1:0] wake_count;
    logic       awake;

    // Reference-domain reset
    // Assertion is asynchronous so that lock and code are defined at once,
    // and release is synchronised to ref_clk.
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            rst_meta  <= 1'b0;
            rst_ref_n <= 1'b0;
        end else begin
            rst_meta  <= 1'b1;
            rst_ref_n <= rst_meta;
        end
    end

    // Power-down clear
    // ready clears the VCO domain and the wake flags asynchronously, because
    // vco_clk stops with vdda and ref_clk is absent after power-on.
    assign ready_reset_n = reset_n & ready;

    // VCO counter
    // The window enable crosses on two flops and the counter clears on the
    // same edge as the synchronised enable rises, so an acknowledged window
    // never reads the previous count. Both ends of the window see the same
    // synchroniser delay, so the count is f*T within one count (two if both
    // ends go metastable). The enable goes back through one more flop, so it
    // falls a VCO cycle after the counter's last step. Only en_meta can see
    // its input change when the clear lets go, and it is a synchroniser flop.
    always_ff @(posedge vco_clk or negedge ready_reset_n) begin
        if (!ready_reset_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            en_return <= 1'b0;
            vco_count <= '0;
        end else begin
            en_meta   <= window;
            en_sync   <= en_meta;
            en_return <= en_sync;
            if (en_meta && !en_sync)
                vco_count <= '0;
            else if (en_sync && !(&vco_count))
                vco_count <= vco_count + 1'b1;
        end
    end

    // Crossings into the reference domain
    // The returned enable and the count are taken together on the falling
    // edge of ref_clk and again on the rising edge, and the count is used
    // once the returned enable reads low. From 8 MHz up the enable is back
    // within 375 ns of the window's end, so the count is read two rising edges
    // after it and a slower VCO only waits longer. Half a cycle at 1 MHz is
    // ample time for the first flop to resolve. A window the VCO never
    // acknowledged reads as zero, and a VCO that stops inside a window keeps
    // the returned enable high and stalls the search with lock low.
    always_ff @(negedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ack_meta    <= 1'b0;
            sample_meta <= '0;
        end else begin
            ack_meta    <= en_return;
            sample_meta <= vco_count;
        end
    end

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ready_sync <= 1'b0;
            ack_sync   <= 1'b0;
            ack_last   <= 1'b0;
            sample     <= '0;
        end else begin
            ready_sync <= ready_meta;
            ack_sync   <= ack_meta;
            ack_last   <= ack_sync;
            sample     <= sample_meta;
        end
    end

    // ready clears its first flop at once, so a drop is not lost while the
    // reference is absent, and the search still sees only the second flop.
    assign ready_clear_n = rst_ref_n & ready;

    always_ff @(posedge ref_clk or negedge ready_clear_n) begin
        if (!ready_clear_n)
            ready_meta <= 1'b0;
        else
            ready_meta <= ready;
    end

    // Trial and final choice
    logic [6:0] trial;
    logic [COUNT_BITS-1:0] measured;
    logic [COUNT_BITS:0] distance_kept, distance_dropped;
    logic       keep_bit;

    assign trial = extra ? 7'd0 : (kept | (7'd1 << bit_index));
    assign measured = ack_seen ? sample : '0;
    assign keep_bit = measured > COUNT_TARGET;
    assign settled = state == FINAL && timer == TIMER_BITS'(SETTLE - 1);
    assign searching = state != WAIT_READY && state != DONE;

    function automatic logic [COUNT_BITS:0] distance(input logic [COUNT_BITS-1:0] count);
        return (count > COUNT_TARGET) ? {1'b0, count - COUNT_TARGET}
                                      : {1'b0, COUNT_TARGET - count};
    endfunction

    assign distance_kept = distance(count_kept);
    assign distance_dropped = distance(count_dropped);

    // Search sequence
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state         <= WAIT_READY;
            timer         <= '0;
            window        <= 1'b0;
            ack_seen      <= 1'b0;
            bit_index     <= 3'd6;
            extra         <= 1'b0;
            kept          <= 7'd0;
            have_dropped  <= 1'b0;
            count_kept    <= '0;
            count_dropped <= '0;
            code          <= CODE_START;
            chosen_in_tolerance <= 1'b0;
            in_tolerance  <= 1'b0;
        end else if (searching && !ready_sync) begin
            // brown-out: start over once ready is back
            state         <= WAIT_READY;
            timer         <= '0;
            window        <= 1'b0;
            ack_seen      <= 1'b0;
            bit_index     <= 3'd6;
            extra         <= 1'b0;
            kept          <= 7'd0;
            have_dropped  <= 1'b0;
            count_kept    <= '0;
            count_dropped <= '0;
            code          <= CODE_START;
            chosen_in_tolerance <= 1'b0;
        end else begin
            case (state)
                WAIT_READY: begin
                    timer <= '0;
                    if (ready_sync)
                        state <= START_WAIT;
                end

                START_WAIT: begin
                    if (timer == TIMER_BITS'(START - 1)) begin
                        timer <= '0;
                        code  <= trial;
                        state <= SETTLING;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                SETTLING: begin
                    if (timer == TIMER_BITS'(SETTLE - 1)) begin
                        timer    <= '0;
                        window   <= 1'b1;
                        ack_seen <= 1'b0;
                        state    <= COUNTING;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNTING: begin
                    if (ack_sync && !ack_last)
                        ack_seen <= 1'b1;
                    if (timer == TIMER_BITS'(WINDOW - 1)) begin
                        timer  <= '0;
                        window <= 1'b0;
                        state  <= READING;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                READING: begin
                    if (ack_sync && !ack_last)
                        ack_seen <= 1'b1;

                    if (!ack_sync) begin
                        if (extra) begin
                            // code 0 after every trial was dropped
                            count_kept <= measured;
                            state      <= CHOOSING;
                        end else begin
                            if (keep_bit) begin
                                kept       <= trial;
                                count_kept <= measured;
                            end else begin
                                have_dropped  <= 1'b1;
                                count_dropped <= measured;
                            end

                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 1'b1;
                                code      <= keep_bit ? (trial | (7'd1 << (bit_index - 1'b1)))
                                                      : (kept | (7'd1 << (bit_index - 1'b1)));
                                state     <= SETTLING;
                            end else if (!keep_bit && kept == 7'd0) begin
                                extra <= 1'b1;
                                code  <= 7'd0;
                                state <= SETTLING;
                            end else begin
                                state <= CHOOSING;
                            end
                        end
                    end
                end

                // A tie goes to c, the last kept trial.
                CHOOSING: begin
                    if (!have_dropped || distance_kept <= distance_dropped) begin
                        code                <= kept;
                        chosen_in_tolerance <= distance_kept <= (COUNT_BITS + 1)'(TOLERANCE);
                    end else begin
                        code                <= kept + 7'd1;
                        chosen_in_tolerance <= distance_dropped <= (COUNT_BITS + 1)'(TOLERANCE);
                    end
                    timer <= '0;
                    state <= FINAL;
                end

                // The final code switches C_R and C_H, so the loop gets the
                // settling time of a trial before lock rises.
                FINAL: begin
                    if (settled) begin
                        in_tolerance <= chosen_in_tolerance;
                        state        <= DONE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                DONE: ;

                default: state <= WAIT_READY;
            endcase
        end
    end

    // Lock through sleep and wake
    // first_wake stands in for the wake count until ready first falls, so the
    // count never delays the search's own lock. Neither release is
    // synchronised. first_wake loads only at the end of the search, and on the
    // first VCO edge after ready rises only bit 0 of the counter can change.
    always_ff @(posedge ref_clk or negedge ready_reset_n) begin
        if (!ready_reset_n)
            first_wake <= 1'b0;
        else if (settled)
            first_wake <= 1'b1;
    end

    always_ff @(posedge vco_clk or negedge ready_reset_n) begin
        if (!ready_reset_n) begin
            wake_count <= '0;
            awake      <= 1'b0;
        end else if (!awake) begin
            wake_count <= wake_count + 1'b1;
            awake      <= wake_count == WAKE_LAST;
        end
    end

    assign lock = in_tolerance & (first_wake | awake);

endmodule
