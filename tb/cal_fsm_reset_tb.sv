// Calibration logic reset test

`timescale 1ns / 1ps

module cal_fsm_reset_tb;

    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 100;
    localparam int OUTPUT_BITS = 22;
    localparam real PERIOD_NS = 10.0;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       DEC_ONE = 1'b0;
    logic       DEC_STROBE = 1'b0;
    logic       WIDTH_DONE = 1'b0;
    logic [4:0] TRIM_ONE;
    logic [4:0] TRIM_STROBE;
    logic [4:0] WIDTH;
    logic       WIDTH_START;
    logic       WIDTH_SAMPLE;
    logic       CAL_HALF;
    logic       CAL_ONE;
    logic       CAL_DONE;

    cal_fsm dut (.*);

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    logic                   watching = 1'b0;
    logic [15:0]            pattern = 16'hace1;
    int                     samples = 0;
    int                     done_cycle = -1;

    assign outputs = {TRIM_ONE, TRIM_STROBE, WIDTH, WIDTH_START, WIDTH_SAMPLE, CAL_HALF, CAL_ONE, CAL_DONE};

    function automatic string bit_name(input int index);
        if (index >= 15) return $sformatf("TRIM_ONE[%0d]", index - 15);
        if (index >= 10) return $sformatf("TRIM_STROBE[%0d]", index - 10);
        if (index >= 5) return $sformatf("WIDTH[%0d]", index - 5);
        case (index)
            4: return "WIDTH_START";
            3: return "WIDTH_SAMPLE";
            2: return "CAL_HALF";
            1: return "CAL_ONE";
            default: return "CAL_DONE";
        endcase
    endfunction

    // Record every output bit that is x or z while watching
    task automatic sample_outputs(input string where);
        samples++;
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown_seen[index]) begin
                unknown_seen[index] = 1'b1;
                $display("unknown: %s is %b at %0t ps (%s)", bit_name(index), outputs[index], $time, where);
            end
        end
    endtask

    always @(outputs) if (watching) sample_outputs("on change");

    always @(negedge CLK) if (watching) sample_outputs("mid-cycle");

    // Drive the comparator and replica inputs from a pseudo-random pattern after release
    always @(negedge CLK) begin
        if (RST_N) begin
            pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
            DEC_ONE <= pattern[0];
            DEC_STROBE <= pattern[5];
            WIDTH_DONE <= pattern[11];
        end
    end

    int unknown_count;

    initial begin
        $display("reset test: RST_N low, DEC_ONE, DEC_STROBE and WIDTH_DONE low, CLK %0.1f ns", PERIOD_NS);

        // Start watching just after the first rising edge in reset
        @(posedge CLK);
        #1;
        watching = 1'b1;
        sample_outputs("first edge");
        $display("first edge in reset: TRIM_ONE %b, TRIM_STROBE %b, WIDTH %b, WIDTH_START %b, WIDTH_SAMPLE %b, CAL_HALF %b, CAL_ONE %b, CAL_DONE %b",
                 TRIM_ONE, TRIM_STROBE, WIDTH, WIDTH_START, WIDTH_SAMPLE, CAL_HALF, CAL_ONE, CAL_DONE);

        repeat (RESET_CYCLES - 1) @(posedge CLK);

        // Release reset between edges
        @(negedge CLK);
        #2;
        RST_N = 1'b1;
        $display("reset released at %0t ps", $time);

        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(posedge CLK);
            #1;
            if (CAL_DONE === 1'b1 && done_cycle < 0) done_cycle = cycle;
            if (cycle % 20 == 0)
                $display("cycle %0d: TRIM_ONE %0d, TRIM_STROBE %0d, WIDTH %0d, CAL_DONE %b",
                         cycle, TRIM_ONE, TRIM_STROBE, WIDTH, CAL_DONE);
        end

        watching = 1'b0;
        unknown_count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++) unknown_count += unknown_seen[index];
        $display("checked %0d output bits at %0d samples over %0d cycles after release, CAL_DONE at cycle %0d",
                 OUTPUT_BITS, samples, RUN_CYCLES, done_cycle);
        $display("unknown_outputs = %0d", unknown_count);
        $finish(0);
    end

endmodule
