// Analog model for the calibration bench

module analog_model (
    input  logic [4:0] TRIM_ONE,
    input  logic [4:0] TRIM_STROBE,
    input  logic [4:0] WIDTH,
    input  logic       WIDTH_START,
    input  logic       WIDTH_SAMPLE,
    input  logic       CAL_HALF,
    input  logic       CAL_ONE,
    output logic       DEC_ONE,
    output logic       DEC_STROBE,
    output logic       WIDTH_DONE
);

    timeunit 1ns;
    timeprecision 1ps;

    // Currents in units
    localparam real STEP = 0.05;
    localparam real PEDESTAL = 0.8;
    localparam real CAL_HALF_CURRENT = 0.525;
    localparam real CAL_ONE_CURRENT = 1.0;
    localparam real THRESHOLD_ONE = 0.5;
    localparam real THRESHOLD_STROBE = 1.5;

    // Times in ns
    localparam real SETTLE_NS = 2.0;
    localparam real POLL_NS = 0.01;
    localparam real COMPARATOR_BASE_NS = 0.25;
    localparam real COMPARATOR_CHARGE = 0.225;

    // Case settings
    real crossing_one = 16.0;
    real crossing_strobe = 16.0;
    bit  slow_comparator = 1'b1;
    real width_base_ns = 16.6;
    real width_slope = 0.04;
    real photon_current = 0.0;

    // Settle the DACs and calibration sources
    logic [4:0] trim_one_settled = 5'd16;
    logic [4:0] trim_strobe_settled = 5'd16;
    logic       cal_half_settled = 1'b0;
    logic       cal_one_settled = 1'b0;

    always @(TRIM_ONE) trim_one_settled <= #(SETTLE_NS) TRIM_ONE;
    always @(TRIM_STROBE) trim_strobe_settled <= #(SETTLE_NS) TRIM_STROBE;
    always @(CAL_HALF) cal_half_settled <= #(SETTLE_NS) CAL_HALF;
    always @(CAL_ONE) cal_one_settled <= #(SETTLE_NS) CAL_ONE;

    task automatic configure(input real one, input real strobe, input bit slow,
                             input real base_ns, input real slope);
        crossing_one = one;
        crossing_strobe = strobe;
        slow_comparator = slow;
        width_base_ns = base_ns;
        width_slope = slope;
        photon_current = 0.0;
    endtask

    function automatic real width_delay_ns(input logic [4:0] code);
        return width_base_ns / (1.0 + width_slope * real'(code));
    endfunction

    function automatic real comparator_delay_ns(input real residue);
        real magnitude;
        if (!slow_comparator) return COMPARATOR_BASE_NS;
        magnitude = residue < 0.0 ? -residue : residue;
        if (magnitude < 1e-6) magnitude = 1e-6;
        return COMPARATOR_BASE_NS + COMPARATOR_CHARGE / magnitude;
    endfunction

    // Offsets put each exact threshold at its crossing code
    function automatic real main_current();
        return PEDESTAL + photon_current
            + (cal_half_settled ? CAL_HALF_CURRENT : 0.0)
            + (cal_one_settled ? CAL_ONE_CURRENT : 0.0);
    endfunction

    function automatic real residue_one();
        return main_current() - (THRESHOLD_ONE + STEP * real'(trim_one_settled)
                                 + STEP * (16.0 - crossing_one));
    endfunction

    function automatic real residue_strobe();
        return main_current() - (THRESHOLD_STROBE + STEP * real'(trim_strobe_settled)
                                 + STEP * (16.0 - crossing_strobe));
    endfunction

    // Schedule a comparator flip when its residue changes
    task automatic track(input real residue, inout real last_residue, inout logic decision,
                         inout bit pending, inout real due_ns);
        if (residue != last_residue) begin
            last_residue = residue;
            pending = (residue > 0.0) != decision;
            due_ns = $realtime + comparator_delay_ns(residue);
        end
        if (pending && $realtime >= due_ns) begin
            decision = !decision;
            pending = 1'b0;
        end
    endtask

    real one_last = 0.0;
    real strobe_last = 0.0;
    bit  one_pending = 1'b0;
    bit  strobe_pending = 1'b0;
    real one_due = 0.0;
    real strobe_due = 0.0;

    initial begin
        DEC_ONE = 1'b0;
        DEC_STROBE = 1'b0;
        forever begin
            #(POLL_NS);
            track(residue_one(), one_last, DEC_ONE, one_pending, one_due);
            track(residue_strobe(), strobe_last, DEC_STROBE, strobe_pending, strobe_due);
        end
    end

    // Delay both edges of WIDTH_START through the replica
    logic replica_done = 1'b0;

    always @(WIDTH_START) begin
        automatic real delay_ns = width_delay_ns(WIDTH);
        automatic logic level = WIDTH_START;
        fork
            begin
                #(delay_ns);
                replica_done = level;
            end
        join_none
    end

    // Capture the replica end on WIDTH_SAMPLE, as the flip-flop beside the replica does
    initial WIDTH_DONE = 1'b0;

    always @(posedge WIDTH_SAMPLE) WIDTH_DONE <= replica_done;

endmodule
