// Reference model of the achrun conversion sequence, written as one phase after another.
// It is cycle-exact with rtl/achrun_ctrl.sv, including the two-stage synchronisers on trig and cmp.

module achrun_ctrl_model #(
    parameter int HOLD_CLOCKS = 37,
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

    localparam int SETTLE_CLOCKS = 2;
    localparam int FULL_SCALE    = 255;

    typedef enum {TRACKING, WAITING, SETTLING, RUNNING, RELEASING} phase_t;

    phase_t     phase;
    logic [1:0] trig_stages, cmp_stages;
    logic       trig_before;
    int         clocks;
    int         count;

    wire trig_now = trig_stages[1];
    wire cmp_now  = cmp_stages[1];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trig_stages <= '0;
            trig_before <= 1'b0;
            cmp_stages  <= '0;
            phase       <= TRACKING;
            clocks      <= 0;
            count       <= 0;
            ovf         <= 1'b0;
            done        <= 1'b0;
        end else begin
            trig_stages <= {trig_stages[0], trig};
            trig_before <= trig_now;
            cmp_stages  <= {cmp_stages[0], cmp};

            case (phase)
                TRACKING:
                    if (trig_now && !trig_before) begin
                        phase <= WAITING;
                        clocks <= 1;
                        done <= 1'b0;
                        ovf <= 1'b0;
                    end

                WAITING:
                    if (clocks == HOLD_CLOCKS) begin
                        phase <= SETTLING;
                        clocks <= 1;
                    end else begin
                        clocks <= clocks + 1;
                    end

                SETTLING:
                    if (clocks == SETTLE_CLOCKS) begin
                        phase <= RUNNING;
                        count <= 0;
                    end else begin
                        clocks <= clocks + 1;
                    end

                RUNNING:
                    if (!cmp_now || count == FULL_SCALE) begin
                        phase <= RELEASING;
                        done <= 1'b1;
                        ovf <= cmp_now;
                    end else begin
                        count <= count + 1;
                    end

                // The hold stays on for the clock in which done rises, and a
                // trigger is still ignored there.
                RELEASING:
                    phase <= TRACKING;
            endcase
        end
    end

    // The holder is off from the accepted trigger for GATE_CLOCKS clocks, and
    // then until the channel is tracking again.
    int gate_clocks;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holder_en   <= 1'b1;
            gate_clocks <= 0;
        end else if (phase == TRACKING && trig_now && !trig_before) begin
            holder_en   <= 1'b0;
            gate_clocks <= 1;
        end else if (!holder_en) begin
            if (gate_clocks < GATE_CLOCKS)
                gate_clocks <= gate_clocks + 1;
            else if (phase == TRACKING)
                holder_en <= 1'b1;
        end
    end

    // Outputs
    assign track   = phase == TRACKING || phase == WAITING;
    assign track_b = !track;
    assign rd_en   = phase == RUNNING;
    assign rd_en_b = !rd_en;
    assign code    = done ? 8'(count) : 8'd0;

endmodule
