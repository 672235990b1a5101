// Coincidence row behavioural model

`include "constants.vams"
`include "disciplines.vams"

// smooth logic step of width w about zero
`define STEP(x, w) (0.5 * (1.0 + tanh((x) / (w))))

// A slewed stage runs between -1 and +1 toward the sign of its drive. Its rate, divided by its time
// parameter, makes it cross zero that time after a full drive changes sign.
`define SLEW(state, drive) (`M_LN2 * ((drive) - abs(drive) * V(state)))

// set-reset latch; the cubic term holds it at 0 or 1 between set and clear
`define LATCH(q, set, clear) \
    I(q) <+ tau_q * ddt(V(q)) - (set) * (1.0 - V(q)) + (clear) * V(q) \
        - hold_gain * V(q) * (1.0 - V(q)) * (2.0 * V(q) - 1.0);

// Ramp of a monostable: it rises at 1/length while its latch is set and is emptied once the latch is
// clear. The output is on from the share 'on' of the length to its end, which gives the delay.
`define RAMP(ramp, q, length, on) \
    I(ramp) <+ (length) * ddt(V(ramp)) - V(q) + `STEP(0.5 - V(q), ramp_w) * V(ramp) * (length) / tau_reset; \
    if (V(q) > 0.5 && V(ramp) < (on)) \
        linear = min(linear, ((on) - V(ramp)) * (length) / V(q)); \
    else if (V(q) > 0.5 && V(ramp) < 1.0) \
        linear = min(linear, (1.0 - V(ramp)) * (length) / V(q));

// monostable started by the rising edge of a logic level 'high', through its edge detector 'lag'
`define MONOSTABLE(lag, q, ramp, length, on) \
    I(lag) <+ tau_lag * ddt(V(lag)) + V(lag) - high; \
    `LATCH(q, latch_gain * max(high - V(lag), 0.0), latch_gain * `STEP(V(ramp) - 1.0, ramp_w)) \
    `RAMP(ramp, q, length, on)

// pixel: trigger to current delay t_pix, then a current pulse of w_pix
`define PIXEL(trig, lag, q, ramp) \
    high = `STEP(V(trig, VSS) - 0.5 * supply, edge_v); \
    `MONOSTABLE(lag, q, ramp, t_pix + w_pix, t_pix / (t_pix + w_pix)) \
    pixel_units = pixel_units + pulse_units * V(q) * `STEP(V(ramp) - t_pix / (t_pix + w_pix), ramp_w);

// comparator: limited integrator of the overdrive, then a fixed delay
`define COMPARATOR(race, decision, difference, k, t0, hysteresis) \
    overdrive = (difference) + 0.5 * (hysteresis) * V(race); \
    I(race) <+ (k) * ddt(V(race)) - `SLEW(race, overdrive) + leak_v * (1.0 + V(race)); \
    horizon = min(horizon, approach(V(race), `SLEW(race, overdrive) / (k))); \
    drive = tanh(V(race) / race_w); \
    I(decision) <+ (t0) * ddt(V(decision)) - `SLEW(decision, drive) + leak * (1.0 + V(decision)); \
    horizon = min(horizon, approach(V(decision), `SLEW(decision, drive) / (t0)));

module coincidence_row(TRIG0, TRIG1, TRIG2, TRIG3, TRIG4, TRIG5, TRIG6, TRIG7, TRIG8, TRIG9, TRIG10, TRIG11,
                       ONE, STROBE, OUT_MAIN, REF_ONE, REF_STROBE, DEC_ONE, DEC_STROBE, SUM, VDD, VSS);
    inout TRIG0, TRIG1, TRIG2, TRIG3, TRIG4, TRIG5, TRIG6, TRIG7, TRIG8, TRIG9, TRIG10, TRIG11;
    inout ONE, STROBE, OUT_MAIN, REF_ONE, REF_STROBE, DEC_ONE, DEC_STROBE, SUM, VDD, VSS;
    electrical TRIG0, TRIG1, TRIG2, TRIG3, TRIG4, TRIG5, TRIG6, TRIG7, TRIG8, TRIG9, TRIG10, TRIG11;
    electrical ONE, STROBE, OUT_MAIN, REF_ONE, REF_STROBE, DEC_ONE, DEC_STROBE, SUM, VDD, VSS;

    // states, each a normalised internal node
    electrical lag0, lag1, lag2, lag3, lag4, lag5, lag6, lag7, lag8, lag9, lag10, lag11;
    electrical q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11;
    electrical ramp0, ramp1, ramp2, ramp3, ramp4, ramp5, ramp6, ramp7, ramp8, ramp9, ramp10, ramp11;
    electrical main, slope;
    electrical race_one, race_strobe, decision_one, decision_strobe;
    electrical lag_one, lag_strobe, q_one, q_strobe, ramp_one, ramp_strobe;

    // unit current, the current that one pixel adds at SUM in units, and the input resistance of SUM
    parameter real unit_a = 20e-6 from (0:inf);
    parameter real pulse_units = 1 from (0:inf);
    parameter real r_in = 100 from (0:inf);

    // pixel: trigger to current delay and pulse width
    parameter real t_pix = 0.2e-9 from (0:inf);
    parameter real w_pix = 2.5e-9 from (0:inf);

    // static transfer of the main TIA: knots in units above the pedestal, and volts
    parameter real x0 = 0, x1 = 0.5, x2 = 1, x3 = 1.5, x4 = 2, x5 = 3, x6 = 4, x7 = 5, x8 = 12;
    parameter real v0 = 1.42, v1 = 1.38, v2 = 1.35, v3 = 1.32, v4 = 1.29, v5 = 1.23, v6 = 1.18,
                   v7 = 1.13, v8 = 0.87;

    // main TIA dynamics
    parameter real omega0 = 3.4e9 from (0:inf);
    parameter real zeta = 0.76 from (0:inf);

    // replica references: trim codes, DAC step and the offsets of the replica inputs, in units
    parameter real code_one = 16 from [0:31];
    parameter real code_strobe = 16 from [0:31];
    parameter real dac_step = 0.05 from (0:inf);
    parameter real offset_one = 0;
    parameter real offset_strobe = 0;

    // comparators: delay t0 + k / |overdrive|, input offset and hysteresis in volts
    parameter real t0_one = 0.5e-9 from (0:inf);
    parameter real k_one = 8e-12 from (0:inf);
    parameter real offset_v_one = 0;
    parameter real hysteresis_v_one = 0 from [0:inf);
    parameter real t0_strobe = 0.5e-9 from (0:inf);
    parameter real k_strobe = 8e-12 from (0:inf);
    parameter real offset_v_strobe = 0;
    parameter real hysteresis_v_strobe = 0 from [0:inf);

    // output monostables: pulse width and delay from DEC
    parameter real w_out = 2.5e-9 from (0:inf);
    parameter real t_out = 0.3e-9 from (0:inf);

    // shape of the logic states
    parameter real tau_q = 20e-12 from (0:inf);
    parameter real tau_lag = 100e-12 from (0:inf);
    parameter real tau_reset = 50e-12 from (0:inf);
    parameter real edge_v = 0.05 from (0:inf);
    parameter real ramp_w = 0.01 from (0:inf);
    parameter real race_w = 0.05 from (0:inf);
    parameter real latch_gain = 20 from (0:inf);
    parameter real hold_gain = 8 from (0:inf);

    // A weak pull of each comparator stage to rest makes the operating point unique; without it the
    // operating point is singular with the stages at zero.
    parameter real leak = 1e-6 from (0:inf);
    parameter real leak_v = 1e-6 from (0:inf);

    // Time step: a share of the time left before a state reaches its threshold, not below a floor. A
    // ramp runs straight, so its share can be near one; a comparator state may speed up.
    parameter real linear_share = 0.95 from (0:1];
    parameter real step_share = 0.5 from (0:1];
    parameter real step_floor = 5e-12 from (0:inf);

    // 0 holds the ONE comparator and its monostable idle, for runs that count STROBE alone
    parameter integer one_enable = 1 from [0:1];

    real supply, drive, high, overdrive, pixel_units, horizon, linear, x;
    real target, reference_one, reference_strobe;

    analog function real transfer;
        input x, x0, x1, x2, x3, x4, x5, x6, x7, x8, v0, v1, v2, v3, v4, v5, v6, v7, v8;
        real x, x0, x1, x2, x3, x4, x5, x6, x7, x8, v0, v1, v2, v3, v4, v5, v6, v7, v8;
        begin
            if (x < x1)
                transfer = v0 + (v1 - v0) * (x - x0) / (x1 - x0);
            else if (x < x2)
                transfer = v1 + (v2 - v1) * (x - x1) / (x2 - x1);
            else if (x < x3)
                transfer = v2 + (v3 - v2) * (x - x2) / (x3 - x2);
            else if (x < x4)
                transfer = v3 + (v4 - v3) * (x - x3) / (x4 - x3);
            else if (x < x5)
                transfer = v4 + (v5 - v4) * (x - x4) / (x5 - x4);
            else if (x < x6)
                transfer = v5 + (v6 - v5) * (x - x5) / (x6 - x5);
            else if (x < x7)
                transfer = v6 + (v7 - v6) * (x - x6) / (x7 - x6);
            else
                transfer = v7 + (v8 - v7) * (x - x7) / (x8 - x7);
        end
    endfunction

    // time for a state to reach zero at its present rate, if it is heading there
    analog function real approach;
        input state, rate;
        real state, rate;
        begin
            if (state * rate < 0.0)
                approach = -state / rate;
            else
                approach = 1.0;
        end
    endfunction

    analog begin
        supply = V(VDD, VSS);
        pixel_units = 0;
        horizon = 1.0;
        linear = 1.0;

        // pixels
        `PIXEL(TRIG0, lag0, q0, ramp0)
        `PIXEL(TRIG1, lag1, q1, ramp1)
        `PIXEL(TRIG2, lag2, q2, ramp2)
        `PIXEL(TRIG3, lag3, q3, ramp3)
        `PIXEL(TRIG4, lag4, q4, ramp4)
        `PIXEL(TRIG5, lag5, q5, ramp5)
        `PIXEL(TRIG6, lag6, q6, ramp6)
        `PIXEL(TRIG7, lag7, q7, ramp7)
        `PIXEL(TRIG8, lag8, q8, ramp8)
        `PIXEL(TRIG9, lag9, q9, ramp9)
        `PIXEL(TRIG10, lag10, q10, ramp10)
        `PIXEL(TRIG11, lag11, q11, ramp11)

        // summing node: the pixels and any bench current sunk from SUM across the input resistance
        I(SUM, VSS) <+ V(SUM, VSS) / r_in + unit_a * pixel_units;
        x = -V(SUM, VSS) / (r_in * unit_a);

        // main TIA: static transfer, then a second-order section
        target = transfer(x, x0, x1, x2, x3, x4, x5, x6, x7, x8, v0, v1, v2, v3, v4, v5, v6, v7, v8);
        I(main) <+ ddt(V(main)) / omega0 - V(slope);
        I(slope) <+ ddt(V(slope)) / omega0 - target + V(main) + 2.0 * zeta * V(slope);

        // replica references
        reference_one = transfer(0.5 + (code_one - 16) * dac_step + offset_one,
                                 x0, x1, x2, x3, x4, x5, x6, x7, x8, v0, v1, v2, v3, v4, v5, v6, v7, v8);
        reference_strobe = transfer(1.5 + (code_strobe - 16) * dac_step + offset_strobe,
                                    x0, x1, x2, x3, x4, x5, x6, x7, x8, v0, v1, v2, v3, v4, v5, v6, v7, v8);

        // comparators
        if (one_enable)
            overdrive = reference_one - V(main) + offset_v_one;
        else
            overdrive = -supply;
        `COMPARATOR(race_one, decision_one, overdrive, k_one, t0_one, hysteresis_v_one)
        `COMPARATOR(race_strobe, decision_strobe, reference_strobe - V(main) + offset_v_strobe, k_strobe, t0_strobe,
                    hysteresis_v_strobe)

        // output monostables: delay t_out from DEC, then a pulse of w_out
        high = `STEP(V(decision_one), race_w);
        `MONOSTABLE(lag_one, q_one, ramp_one, t_out + w_out, t_out / (t_out + w_out))
        high = `STEP(V(decision_strobe), race_w);
        `MONOSTABLE(lag_strobe, q_strobe, ramp_strobe, t_out + w_out, t_out / (t_out + w_out))

        // outputs through 1 ohm
        I(OUT_MAIN, VSS) <+ V(OUT_MAIN, VSS) - V(main);
        I(REF_ONE, VSS) <+ V(REF_ONE, VSS) - reference_one;
        I(REF_STROBE, VSS) <+ V(REF_STROBE, VSS) - reference_strobe;
        I(DEC_ONE, VSS) <+ V(DEC_ONE, VSS) - supply * `STEP(V(decision_one), race_w);
        I(DEC_STROBE, VSS) <+ V(DEC_STROBE, VSS) - supply * `STEP(V(decision_strobe), race_w);
        I(ONE, VSS) <+ V(ONE, VSS) - supply * V(q_one) * `STEP(V(ramp_one) - t_out / (t_out + w_out), ramp_w);
        I(STROBE, VSS) <+ V(STROBE, VSS)
            - supply * V(q_strobe) * `STEP(V(ramp_strobe) - t_out / (t_out + w_out), ramp_w);

        $bound_step(max(min(step_share * horizon, linear_share * linear), step_floor));
    end
endmodule
