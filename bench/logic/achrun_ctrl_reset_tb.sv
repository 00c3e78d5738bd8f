// Reset test of the achrun_ctrl gate netlist, every flip-flop starting unknown
`timescale 1ps/1ps

module achrun_ctrl_reset_tb;

    localparam int PERIOD = 25_000;
    localparam int CASES  = 12;
    localparam int WIDTH  = 15;
    localparam int AFTER_RELEASE = 4;

    logic rst_n = 1'b1;
    logic clk_free = 1'b0;
    logic clock_started = 1'b0;

    always #(PERIOD / 2) clk_free = ~clk_free;

    // One netlist for each case, since a reset leaves nothing unknown for
    // the next one. Cases 0 to 3 have the clock running throughout, 4 to 7
    // stopped low and 8 to 11 stopped high until after the release. Within
    // each group trig and cmp take every pair of levels.
    logic [WIDTH - 1:0] outputs [CASES];

    for (genvar i = 0; i < CASES; i++) begin : cases
        localparam int CLOCK = i / 4;

        wire        trig = (i % 2) == 1;
        wire        cmp  = ((i / 2) % 2) == 1;
        wire        clk  = (CLOCK == 0 || clock_started) ? clk_free : CLOCK == 2;
        wire        track, track_b, rd_en, rd_en_b, ovf, done, holder_en;
        wire [7:0]  code;

        achrun_ctrl dut (
            .clk(clk), .rst_n(rst_n), .trig(trig), .cmp(cmp),
            .track(track), .track_b(track_b), .rd_en(rd_en), .rd_en_b(rd_en_b),
            .code(code), .ovf(ovf), .done(done), .holder_en(holder_en)
        );

        assign outputs[i] = {track, track_b, rd_en, rd_en_b, code, ovf, done, holder_en};
    end

    int unknown_before, unknown_after, checks;

    function automatic int unknown_bits(logic [WIDTH - 1:0] value);
        int count = 0;
        for (int b = 0; b < WIDTH; b++)
            if (value[b] !== 1'b0 && value[b] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check(string when);
        for (int i = 0; i < CASES; i++) begin
            int unknown = unknown_bits(outputs[i]);
            checks++;
            unknown_after += unknown;
            if (unknown > 0)
                $display("case %0d %s: outputs %b", i, when, outputs[i]);
        end
    endtask

    initial begin
        // Before reset. The kit's flip-flop primitive has no initial value,
        // so every output is expected unknown here. A model that started at
        // 0 would make the checks below blind, and the count shows that.
        #(5 * PERIOD);
        for (int i = 0; i < CASES; i++)
            unknown_before += unknown_bits(outputs[i]);

        // Reset, released mid-cycle
        #(PERIOD) rst_n = 1'b0;
        #1000 check("in reset");
        #(3 * PERIOD) check("in reset, three clocks on");
        #(PERIOD) rst_n = 1'b1;
        #1000 check("at release");

        // First clocks after the release; stopped clocks start here
        clock_started = 1'b1;
        for (int n = 1; n <= AFTER_RELEASE; n++) begin
            @(posedge clk_free);
            #(PERIOD / 4) check($sformatf("%0d clocks after release", n));
        end

        $display("outputs_before_reset = %0d", CASES * WIDTH);
        $display("unknown_before_reset = %0d", unknown_before);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_after);
        $finish;
    end

endmodule
