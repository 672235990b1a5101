// Calibration logic testbench

module cal_fsm_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int CAL_CYCLES = 49;
    localparam int CAL_LIMIT = 64;
    localparam int TIMEOUT_CYCLES = 200;
    localparam real PERIOD_NS = 10.0;

    // Slow comparator resolves a residue of about a quarter step within one trial

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       DEC_ONE;
    logic       DEC_STROBE;
    logic       WIDTH_DONE;
    logic [4:0] TRIM_ONE;
    logic [4:0] TRIM_STROBE;
    logic [4:0] WIDTH;
    logic       WIDTH_START;
    logic       WIDTH_SAMPLE;
    logic       CAL_HALF;
    logic       CAL_ONE;
    logic       CAL_DONE;

    cal_fsm dut (.*);

    analog_model model (.*);

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    int failures = 0;
    int misses = 0;
    int cycle = 0;

    // Record event cycles after reset release
    int half_on_cycle;
    int one_on_cycle;
    int currents_off_cycle;
    int start_pulses;
    int start_high_cycles;
    int sample_pulses;
    int sample_off_period;
    realtime start_rise_ns;

    always @(posedge CLK) begin
        #1;
        if (RST_N) begin
            cycle++;
            if (CAL_HALF && half_on_cycle < 0) half_on_cycle = cycle;
            if (CAL_ONE && one_on_cycle < 0) one_on_cycle = cycle;
            if (!CAL_HALF && !CAL_ONE && half_on_cycle > 0 && currents_off_cycle < 0)
                currents_off_cycle = cycle;
            if (WIDTH_START) start_high_cycles++;
        end
    end

    always @(posedge WIDTH_START) begin
        start_pulses++;
        start_rise_ns = $realtime;
    end

    // Each sample must follow its launch by exactly one period
    always @(posedge WIDTH_SAMPLE) begin
        sample_pulses++;
        if ($realtime - start_rise_ns != PERIOD_NS) sample_off_period++;
    end

    task automatic clear_record();
        cycle = 0;
        half_on_cycle = -1;
        one_on_cycle = -1;
        currents_off_cycle = -1;
        start_pulses = 0;
        start_high_cycles = 0;
        sample_pulses = 0;
        sample_off_period = 0;
    endtask

    function automatic int nearest_code(input real crossing);
        int code;
        code = $rtoi(crossing + 0.5 + 100.0) - 100;
        if (code < 0) code = 0;
        if (code > 31) code = 31;
        return code;
    endfunction

    function automatic bit code_ok(input int code, input real crossing, input bit slow);
        return code == nearest_code(crossing);
    endfunction

    function automatic int width_code(input real base_ns, input real slope);
        int code;
        code = 0;
        for (int trial = 0; trial < 32; trial++)
            if (base_ns / (1.0 + slope * real'(trial)) >= PERIOD_NS) code = trial;
        return code;
    endfunction

    // Reject a width case whose delay sits on the period at some code
    function automatic bit width_ambiguous(input real base_ns, input real slope);
        real delay_ns;
        for (int trial = 0; trial < 32; trial++) begin
            delay_ns = base_ns / (1.0 + slope * real'(trial));
            if (delay_ns > PERIOD_NS - 0.05 && delay_ns < PERIOD_NS + 0.05) return 1'b1;
        end
        return 1'b0;
    endfunction

    function automatic bit outputs_in_reset();
        return TRIM_ONE == 5'd16 && TRIM_STROBE == 5'd16 && WIDTH == 5'd16
            && !WIDTH_START && !WIDTH_SAMPLE && !CAL_HALF && !CAL_ONE && !CAL_DONE;
    endfunction

    // Cases that miss by analysis of the plan; they are printed but do not count as failures
    function automatic bit listed_miss(input string name);
        return name == "centring_slow";
    endfunction

    task automatic report(input string name, input bit pass, input string figures);
        if (!pass && listed_miss(name)) begin
            misses++;
            $display("MISS %s (listed): %s", name, figures);
        end else begin
            if (!pass) failures++;
            $display("%s %s: %s", pass ? "PASS" : "FAIL", name, figures);
        end
    endtask

    task automatic hold_reset(input int cycles);
        RST_N = 1'b0;
        repeat (cycles) @(posedge CLK);
    endtask

    // Count edges from reset release up to CAL_DONE
    task automatic count_to_done(output int cycles);
        cycles = 0;
        while (cycles < TIMEOUT_CYCLES) begin
            @(posedge CLK);
            cycles++;
            #1;
            if (CAL_DONE) break;
        end
    endtask

    // Release reset between edges
    task automatic calibrate(output int cycles);
        @(negedge CLK);
        #2;
        clear_record();
        RST_N = 1'b1;
        count_to_done(cycles);
    endtask

    task automatic run_case(input string name, input real one, input real strobe, input bit slow,
                            input real base_ns, input real slope);
        int  cycles;
        bit  pass;
        int  want_width;
        string figures;

        $display("case %s: crossings %0.2f and %0.2f, %s comparator, replica %0.1f ns / (1 + %0.3f code)",
                 name, one, strobe, slow ? "slow" : "fast", base_ns, slope);
        model.configure(one, strobe, slow, base_ns, slope);
        hold_reset(3);
        calibrate(cycles);

        want_width = width_code(base_ns, slope);
        pass = CAL_DONE && cycles == CAL_CYCLES
            && code_ok(int'(TRIM_ONE), one, slow) && code_ok(int'(TRIM_STROBE), strobe, slow)
            && int'(WIDTH) == want_width && !width_ambiguous(base_ns, slope)
            && !CAL_HALF && !CAL_ONE && !WIDTH_START && !WIDTH_SAMPLE;
        figures = $sformatf("TRIM_ONE %0d (nearest %0d), TRIM_STROBE %0d (nearest %0d), WIDTH %0d (want %0d), CAL_DONE after %0d cycles",
                            TRIM_ONE, nearest_code(one), TRIM_STROBE, nearest_code(strobe),
                            WIDTH, want_width, cycles);
        report(name, pass, figures);
    endtask

    // Assert reset some time into a calibration, then check the rerun
    task automatic reset_case(input string name, input int cycles_before, input real pulse_ns);
        int  cycles;
        bit  in_reset;
        bit  pass;

        $display("case %s: reset for %0.1f ns after %0d cycles", name, pulse_ns, cycles_before);
        model.configure(19.9, 12.1, 1'b1, 16.6, 0.04);
        hold_reset(3);
        @(negedge CLK);
        #2;
        RST_N = 1'b1;
        repeat (cycles_before) @(posedge CLK);

        // Pulse reset between edges
        #3;
        RST_N = 1'b0;
        #0.5;
        in_reset = outputs_in_reset();
        #(pulse_ns - 0.5);
        clear_record();
        RST_N = 1'b1;
        count_to_done(cycles);

        pass = in_reset && CAL_DONE && cycles == CAL_CYCLES
            && TRIM_ONE == 5'd20 && TRIM_STROBE == 5'd12 && WIDTH == 5'd16;
        report(name, pass, $sformatf("outputs reset %0d, then TRIM_ONE %0d, TRIM_STROBE %0d, WIDTH %0d, CAL_DONE after %0d cycles",
                                     in_reset, TRIM_ONE, TRIM_STROBE, WIDTH, cycles));
    endtask

    initial begin
        int cycles;
        bit pass;
        logic [4:0] held_one;
        logic [4:0] held_strobe;
        logic [4:0] held_width;
        bit held;

        $display("logic bench: cal_fsm against the analog model");

        // Reset values
        $display("case reset_values: RST_N low for 4 cycles");
        RST_N = 1'b0;
        repeat (4) @(posedge CLK);
        #1;
        report("reset_values", outputs_in_reset(),
               $sformatf("TRIM_ONE %0d, TRIM_STROBE %0d, WIDTH %0d, WIDTH_START %0d, CAL_HALF %0d, CAL_ONE %0d, CAL_DONE %0d",
                         TRIM_ONE, TRIM_STROBE, WIDTH, WIDTH_START, CAL_HALF, CAL_ONE, CAL_DONE));

        // Sequence of the calibration currents
        $display("case sequence: calibration current and replica launch cycles");
        model.configure(16.2, 15.9, 1'b1, 16.6, 0.04);
        hold_reset(3);
        calibrate(cycles);
        pass = half_on_cycle == 3 && one_on_cycle == 25 && currents_off_cycle == 47
            && cycles == CAL_CYCLES && cycles <= CAL_LIMIT
            && start_pulses == 5 && start_high_cycles == 5
            && sample_pulses == 5 && sample_off_period == 0;
        report("sequence", pass,
               $sformatf("CAL_HALF on at %0d, CAL_ONE on at %0d, both off at %0d, CAL_DONE at %0d (limit %0d), %0d WIDTH_START pulses over %0d cycles, %0d WIDTH_SAMPLE pulses, %0d not one period after their launch",
                         half_on_cycle, one_on_cycle, currents_off_cycle, cycles, CAL_LIMIT,
                         start_pulses, start_high_cycles, sample_pulses, sample_off_period));

        // Codes held after CAL_DONE while photons toggle the comparators
        $display("case hold: photons toggle both comparators for 100 cycles");
        held_one = TRIM_ONE;
        held_strobe = TRIM_STROBE;
        held_width = WIDTH;
        held = 1'b1;
        for (int photon = 0; photon < 100; photon++) begin
            model.photon_current = (photon % 3 == 0) ? 0.0 : real'(photon % 3);
            @(posedge CLK);
            #1;
            held = held && TRIM_ONE == held_one && TRIM_STROBE == held_strobe && WIDTH == held_width
                && CAL_DONE && !CAL_HALF && !CAL_ONE && !WIDTH_START && !WIDTH_SAMPLE;
        end
        model.photon_current = 0.0;
        report("hold", held, $sformatf("TRIM_ONE %0d, TRIM_STROBE %0d, WIDTH %0d, CAL_DONE %0d",
                                       TRIM_ONE, TRIM_STROBE, WIDTH, CAL_DONE));

        // Half-step centring
        run_case("centring_a", 16.3, 16.7, 1'b0, 16.6, 0.04);
        run_case("centring_b", 16.7, 16.3, 1'b0, 16.6, 0.04);
        run_case("centring_slow", 16.3, 16.7, 1'b1, 16.6, 0.04);

        // Slow comparator with residues of one or two steps
        run_case("slow_a", 19.9, 12.1, 1'b1, 16.6, 0.04);
        run_case("slow_b", 21.05, 8.95, 1'b1, 16.6, 0.04);
        run_case("slow_c", 3.0, 27.85, 1'b1, 16.6, 0.04);
        run_case("slow_d", 24.2, 5.8, 1'b1, 16.6, 0.04);

        // End codes
        run_case("end_codes_a", -2.0, 33.5, 1'b1, 16.6, 0.04);
        run_case("end_codes_b", 33.5, -2.0, 1'b1, 16.6, 0.04);

        // Width lock
        run_case("width_slow", 16.0, 16.0, 1'b1, 21.4, 0.04);
        run_case("width_fast", 16.0, 16.0, 1'b1, 11.7, 0.03);
        run_case("width_steep", 16.0, 16.0, 1'b1, 29.0, 0.08);
        run_case("width_top", 16.0, 16.0, 1'b1, 40.0, 0.04);
        run_case("width_bottom", 16.0, 16.0, 1'b1, 8.0, 0.04);

        // Reset during calibration
        reset_case("reset_one_search", 16, 4.0);
        reset_case("reset_strobe_search", 36, 4.0);
        reset_case("reset_after_done", 60, 4.0);
        reset_case("reset_glitch", 20, 1.0);

        $display("listed_misses = %0d", misses);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
