// Threshold and width calibration

module cal_fsm (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DEC_ONE,
    input  logic       DEC_STROBE,
    input  logic       WIDTH_DONE,
    output logic [4:0] TRIM_ONE,
    output logic [4:0] TRIM_STROBE,
    output logic [4:0] WIDTH,
    output logic       WIDTH_START,
    output logic       WIDTH_SAMPLE,
    output logic       CAL_HALF,
    output logic       CAL_ONE,
    output logic       CAL_DONE
);

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam logic [1:0] SETTLE_LAST = 2'd1;
    localparam logic [1:0] TRIAL_LAST = 2'd3;
    localparam logic [2:0] WIDTH_START_RISE = 3'd1;
    localparam logic [2:0] WIDTH_SAMPLE_RISE = 3'd2;
    localparam logic [2:0] WIDTH_SAMPLE_FALL = 3'd3;
    localparam logic [2:0] WIDTH_DECIDE = 3'd5;
    localparam logic [2:0] WIDTH_LAST = 3'd6;

    typedef enum logic [2:0] {
        THRESHOLD_START,
        SETTLE_HALF,
        SEARCH_ONE,
        SETTLE_ONE,
        SEARCH_STROBE,
        SETTLE_OFF,
        THRESHOLD_END
    } threshold_state_t;

    // Synchronise reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise comparator and replica inputs
    logic [1:0] one_sync;
    logic [1:0] strobe_sync;
    logic [1:0] done_sync;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            one_sync    <= 2'b00;
            strobe_sync <= 2'b00;
            done_sync   <= 2'b00;
        end else begin
            one_sync    <= {one_sync[0], DEC_ONE};
            strobe_sync <= {strobe_sync[0], DEC_STROBE};
            done_sync   <= {done_sync[0], WIDTH_DONE};
        end
    end

    // Threshold search
    threshold_state_t threshold_state;
    logic [1:0]       threshold_timer;
    logic [2:0]       threshold_bit;
    logic             width_end;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            threshold_state <= THRESHOLD_START;
            threshold_timer <= 2'd0;
            threshold_bit   <= 3'd4;
            TRIM_ONE        <= MID_CODE;
            TRIM_STROBE     <= MID_CODE;
            CAL_HALF        <= 1'b0;
            CAL_ONE         <= 1'b0;
            CAL_DONE        <= 1'b0;
        end else begin
            threshold_timer <= threshold_timer + 2'd1;

            unique case (threshold_state)
                THRESHOLD_START: begin
                    CAL_HALF        <= 1'b1;
                    threshold_timer <= 2'd0;
                    threshold_state <= SETTLE_HALF;
                end

                SETTLE_HALF: begin
                    if (threshold_timer == SETTLE_LAST) begin
                        TRIM_ONE        <= 5'b10000;
                        threshold_bit   <= 3'd4;
                        threshold_timer <= 2'd0;
                        threshold_state <= SEARCH_ONE;
                    end
                end

                SEARCH_ONE: begin
                    if (threshold_timer == TRIAL_LAST) begin
                        // Keep the trial bit while the main input still exceeds the reference
                        TRIM_ONE[threshold_bit] <= one_sync[1];
                        threshold_timer <= 2'd0;
                        if (threshold_bit != 3'd0) begin
                            TRIM_ONE[threshold_bit - 3'd1] <= 1'b1;
                            threshold_bit <= threshold_bit - 3'd1;
                        end else begin
                            CAL_ONE         <= 1'b1;
                            threshold_state <= SETTLE_ONE;
                        end
                    end
                end

                SETTLE_ONE: begin
                    if (threshold_timer == SETTLE_LAST) begin
                        TRIM_STROBE     <= 5'b10000;
                        threshold_bit   <= 3'd4;
                        threshold_timer <= 2'd0;
                        threshold_state <= SEARCH_STROBE;
                    end
                end

                SEARCH_STROBE: begin
                    if (threshold_timer == TRIAL_LAST) begin
                        TRIM_STROBE[threshold_bit] <= strobe_sync[1];
                        threshold_timer <= 2'd0;
                        if (threshold_bit != 3'd0) begin
                            TRIM_STROBE[threshold_bit - 3'd1] <= 1'b1;
                            threshold_bit <= threshold_bit - 3'd1;
                        end else begin
                            CAL_HALF        <= 1'b0;
                            CAL_ONE         <= 1'b0;
                            threshold_state <= SETTLE_OFF;
                        end
                    end
                end

                SETTLE_OFF: begin
                    if (threshold_timer == SETTLE_LAST) begin
                        threshold_timer <= 2'd0;
                        threshold_state <= THRESHOLD_END;
                        CAL_DONE        <= width_end;
                    end
                end

                THRESHOLD_END: begin
                    threshold_timer <= 2'd0;
                    CAL_DONE        <= width_end;
                end

                default: threshold_state <= THRESHOLD_START;
            endcase
        end
    end

    // Width search
    logic [2:0] width_timer;
    logic [2:0] width_bit;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            width_timer <= 3'd0;
            width_bit   <= 3'd4;
            width_end   <= 1'b0;
            WIDTH        <= MID_CODE;
            WIDTH_START  <= 1'b0;
            WIDTH_SAMPLE <= 1'b0;
        end else if (!width_end) begin
            width_timer <= width_timer + 3'd1;

            // Launch the replica after VBD has had two cycles
            if (width_timer == WIDTH_START_RISE) WIDTH_START <= 1'b1;

            // Sample the replica one period later through a path matched to the launch
            if (width_timer == WIDTH_SAMPLE_RISE) begin
                WIDTH_START  <= 1'b0;
                WIDTH_SAMPLE <= 1'b1;
            end
            if (width_timer == WIDTH_SAMPLE_FALL) WIDTH_SAMPLE <= 1'b0;

            // Clear the trial bit when the replica finished inside one period
            if (width_timer == WIDTH_DECIDE && done_sync[1]) WIDTH[width_bit] <= 1'b0;

            if (width_timer == WIDTH_LAST) begin
                width_timer <= 3'd0;
                if (width_bit != 3'd0) begin
                    WIDTH[width_bit - 3'd1] <= 1'b1;
                    width_bit <= width_bit - 3'd1;
                end else begin
                    width_end <= 1'b1;
                end
            end
        end
    end

endmodule
