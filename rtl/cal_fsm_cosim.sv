// Calibration logic for d_cosim

module cal_fsm_cosim (
    input  logic [4:0]  in_vec,
    output logic [18:0] out_vec
);

    // Pack ports into one vector each because vlnggen reorders separate ports
    cal_fsm logic_core (
        .CLK         (in_vec[4]),
        .RST_N       (in_vec[3]),
        .DEC_ONE     (in_vec[2]),
        .DEC_STROBE  (in_vec[1]),
        .WIDTH_DONE  (in_vec[0]),
        .TRIM_ONE    (out_vec[18:14]),
        .TRIM_STROBE (out_vec[13:9]),
        .WIDTH       (out_vec[8:4]),
        .WIDTH_START (out_vec[3]),
        .CAL_HALF    (out_vec[2]),
        .CAL_ONE     (out_vec[1]),
        .CAL_DONE    (out_vec[0])
    );

endmodule
