// Calibration logic for d_cosim

module cal_fsm_cosim (
    input  logic [4:0]  in_vec,
    output logic [19:0] out_vec
);

    // Pack ports into one vector each because vlnggen reorders separate ports
    cal_fsm logic_core (
        .CLK         (in_vec[4]),
        .RST_N       (in_vec[3]),
        .DEC_ONE     (in_vec[2]),
        .DEC_STROBE  (in_vec[1]),
        .WIDTH_DONE  (in_vec[0]),
        .TRIM_ONE     (out_vec[19:15]),
        .TRIM_STROBE  (out_vec[14:10]),
        .WIDTH        (out_vec[9:5]),
        .WIDTH_START  (out_vec[4]),
        .WIDTH_SAMPLE (out_vec[3]),
        .CAL_HALF     (out_vec[2]),
        .CAL_ONE      (out_vec[1]),
        .CAL_DONE     (out_vec[0])
    );

    // Report progress to the simulation log every 10 clock cycles
    logic [31:0] cycles;

    initial cycles = 32'd0;

    always @(posedge in_vec[4]) begin
        cycles <= cycles + 32'd1;
        if (cycles % 32'd10 == 32'd9) $display("cal_fsm_cosim: %0d clock cycles", cycles + 32'd1);
    end

endmodule
