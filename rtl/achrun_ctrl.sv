// Conversion control for the achrun channel.
// The channel tracks until a trigger arrives, waits HOLD_CLOCKS clocks for the
// shaped pulse to peak and then holds it. Two clocks later the run-down sink is
// switched on and an 8-bit counter runs until the synchronised comparator falls
// or the count saturates at 255 (ovf), and the channel returns to tracking.
// The shaper's baseline holder is switched off (holder_en low) from the accepted
// trigger for GATE_CLOCKS clocks, and at least until the conversion has ended.

module achrun_ctrl #(
    // Latency from the rising edge of trig to the fall of track is
    // HOLD_CLOCKS + 2 clocks plus the trigger's phase to the next clock edge
    // (0 to 1 clock), so 39 to 40 clocks (0.975 to 1.000 us) at the default.
    // The code is floor(t_cross / T_clk) + N_sync with N_sync = 2, where
    // t_cross is the comparator's fall measured from the rise of rd_en.
    parameter int HOLD_CLOCKS = 37,
    // The shaped pulse still carries a few percent of its peak when a 16 fC
    // conversion ends 6.3 us after the trigger, and the holder would take that
    // tail as a baseline shift, so it stays off for 10 us.
    parameter int GATE_CLOCKS = 400
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic       cmp,
    output logic       track,
    output logic       track_b,
    output logic       rd_en,
    output logic       rd_en_b,
    output logic [7:0] code,
    output logic       ovf,
    output logic       done,
    output logic       holder_en
);

    localparam logic [7:0] HOLD_AT = 8'(HOLD_CLOCKS - 1);
    localparam logic [7:0] RUN_AT  = 8'(HOLD_CLOCKS + 1);

    localparam logic [8:0] GATE_AT = 9'(GATE_CLOCKS - 1);

    if (HOLD_CLOCKS < 1 || HOLD_CLOCKS > 254)
        $error("HOLD_CLOCKS must lie in 1 to 254");
    if (GATE_CLOCKS < 2 || GATE_CLOCKS > 512)
        $error("GATE_CLOCKS must lie in 2 to 512");

    logic       trig_meta, trig_sync, trig_last;
    logic       cmp_meta, cmp_sync;
    logic       busy, hold;
    logic [7:0] count;
    logic [8:0] gate_count;

    // Synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trig_meta <= 1'b0;
            trig_sync <= 1'b0;
            trig_last <= 1'b0;
            cmp_meta  <= 1'b0;
            cmp_sync  <= 1'b0;
        end else begin
            trig_meta <= trig;
            trig_sync <= trig_meta;
            trig_last <= trig_sync;
            cmp_meta  <= cmp;
            cmp_sync  <= cmp_meta;
        end
    end

    // Phases
    logic accept, delay, settle, stop;
    logic hold_due, run_due;

    assign accept = !busy && trig_sync && !trig_last;
    assign delay  = busy && !hold;
    assign settle = hold && !rd_en && !done;
    assign stop   = rd_en && (!cmp_sync || &count);

    // One counter times the hold delay, the settling gap and the run-down.
    // It starts from 0 at the trigger and at the run-down and runs on through
    // the settling gap, so each target is the first count with all of its bits
    // set and a full compare is not needed.
    assign hold_due = delay && ((count & HOLD_AT) == HOLD_AT);
    assign run_due  = settle && ((count & RUN_AT) == RUN_AT);

    // Sequencer
    // busy, hold and rd_en are the state, so the switch controls come
    // straight from flip-flops and never glitch on a state change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            hold  <= 1'b0;
            rd_en <= 1'b0;
            done  <= 1'b0;
            ovf   <= 1'b0;
        end else begin
            if (accept) begin
                busy <= 1'b1;
                done <= 1'b0;
                ovf  <= 1'b0;
            end
            if (hold_due)
                hold <= 1'b1;
            if (run_due)
                rd_en <= 1'b1;
            if (stop) begin
                rd_en <= 1'b0;
                done  <= 1'b1;
                ovf   <= cmp_sync;
            end
            if (hold && done) begin
                busy <= 1'b0;
                hold <= 1'b0;
            end
        end
    end

    // Counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (accept || run_due)
            count <= '0;
        else if (delay || settle || (rd_en && !stop))
            count <= count + 1'b1;
    end

    // Holder gate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_count <= '0;
            holder_en  <= 1'b1;
        end else if (accept) begin
            gate_count <= '0;
            holder_en  <= 1'b0;
        end else if (!holder_en) begin
            if (gate_count != GATE_AT)
                gate_count <= gate_count + 1'b1;
            else if (!busy)
                holder_en <= 1'b1;
        end
    end

    // Outputs
    // The counter also times the delay, so the code is shown only once done.
    assign code    = done ? count : 8'd0;
    assign track   = ~hold;
    assign track_b = hold;
    assign rd_en_b = ~rd_en;

endmodule
