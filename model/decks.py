"""Decks of the model bench"""

from pathlib import Path

PIXELS = 12
EDGE_NS = 0.08
TRIGGER_NS = 5.0

# idle SUM load of the pixels that never fire
IDLE_SOURCE = "Xidle{k} pix 0 VBN 0 unit_source"


def digital(name, node, intervals_ns, edge_ns=EDGE_NS, resistance="1k"):
    """A 0 to vdd PWL through a source resistance, high in each (rise, fall) interval in ns.

    Touching intervals merge, so the source never repeats a time point."""
    merged = []
    for rise, fall in sorted(intervals_ns):
        if merged and rise <= merged[-1][1] + 2 * edge_ns:
            merged[-1][1] = max(merged[-1][1], fall)
        else:
            merged.append([rise, fall])
    points = ["0 0"]
    for rise, fall in merged:
        points.append(f"{rise:.4f}n 0 {rise + edge_ns:.4f}n {{vdd}} {fall:.4f}n {{vdd}} {fall + edge_ns:.4f}n 0")
    return [f"V{name} {node}_source 0 pwl({' '.join(points)})", f"R{name} {node}_source {node} {resistance}"]


def level(name, node, high, resistance="1k"):
    """A static logic level through a source resistance."""
    return [f"V{name} {node}_source 0 {'{vdd}' if high else 0}", f"R{name} {node}_source {node} {resistance}"]


def code_bits(prefix, code):
    """Static levels for the five bits of a code."""
    lines = []
    for bit in range(5):
        lines += level(f"{prefix}{bit}", f"{prefix}{bit}", code >> bit & 1)
    return lines


def current(name, node, points_ns_units, unit_a):
    """A bench current sunk from a node, PWL in units of the measured unit current."""
    points = " ".join(f"{time:.4f}n {value * unit_a:.6e}" for time, value in points_ns_units)
    return [f"I{name} {node} 0 pwl({points})"]


def head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ".option method=gear", "",
            "VDD vdd 0 {vdd}"]


def decision_loads():
    """20 fF and a kit inverter on each decision, as in the block benches."""
    return ["XCdec_one dec_one 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0",
            "Xload_one dec_one 0 0 vdd vdd load_one sky130_fd_sc_hd__inv_1",
            "XCdec_strobe dec_strobe 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0",
            "Xload_strobe dec_strobe 0 0 vdd vdd load_strobe sky130_fd_sc_hd__inv_1"]


def input_network():
    """Bias, pedestal and calibration sinks, the summing capacitor and the sense sources."""
    return ["Xbias VBN VBD VBT VBC w0 w1 w2 w3 w4 vdd 0 bias_gen",
            "XCw_width VBD 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0",
            "Vcal_sense sum cal_out 0",
            "Xcal cal_out cal_half cal_one VBN vdd 0 cal_inject",
            "XCsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7",
            "Vsense sum pix 0"]


def pixel_includes(root):
    return [f".include {Path(root) / 'spice' / 'pixel_cell.sp'}",
            f".include {Path(root) / 'benches' / 'spad_model.sp'}"]


def pixel(k):
    """Pixel k behind its SPAD front end, fed from hit{k}."""
    return [f"Xspad{k} hit{k} trig{k} vdd 0 spad_front", f"Xpixel{k} trig{k} enable pix VBN VBD vdd 0 pixel_cell"]


def core_and_replicas():
    return ["Xtrim_one in_one t_one0 t_one1 t_one2 t_one3 t_one4 VBN vdd 0 trim_dac thr=0.5",
            "Xtrim_strobe in_strobe t_strobe0 t_strobe1 t_strobe2 t_strobe3 t_strobe4 VBN vdd 0 trim_dac thr=1.5",
            "Xcore sum in_one in_strobe dec_one dec_strobe out_main out_one out_strobe VBT VBC vdd 0 core"]


def control(tran, measures=(), wrdata=None, vectors=()):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    if vectors:
        lines.append("save " + " ".join(vectors))
    lines.append(tran)
    lines += list(measures)
    if wrdata:
        lines.append(f"wrdata {wrdata} " + " ".join(vectors))
    lines += ["rusage totiter", ".endc", ".end"]
    return lines


# static levels

STATIC_LEVEL_NS = 5.0
STATIC_START_NS = 5.0
STATIC_CODES = (8, 12, 16, 20, 24)
# (label, calibration half, calibration one, pixels on)
STATIC_LEVELS = (("idle", 0, 0, 0), ("half", 1, 0, 0), ("one_pixel", 0, 0, 1), ("calibration", 1, 1, 0),
                 ("two_pixels", 0, 0, 2), ("three_pixels", 0, 0, 3), ("four_pixels", 0, 0, 4),
                 ("five_pixels", 0, 0, 5), ("all_pixels", 0, 0, PIXELS))


def static_plan():
    """Start times in ns of each main level, then of each replica code."""
    levels = [STATIC_START_NS + STATIC_LEVEL_NS * index for index in range(len(STATIC_LEVELS))]
    codes_start = levels[-1] + STATIC_LEVEL_NS
    codes = [codes_start + STATIC_LEVEL_NS * index for index in range(len(STATIC_CODES))]
    return levels, codes, codes[-1] + STATIC_LEVEL_NS


def static_deck(header, netlist):
    levels, codes, stop = static_plan()
    lines = head("Static levels of the main TIA and the replicas", header, netlist)
    lines += input_network() + code_bits("w", 16)
    half, one = [], []
    pixels = [[] for _ in range(PIXELS)]
    for start, (_label, on_half, on_one, count) in zip(levels, STATIC_LEVELS):
        span = (start, start + STATIC_LEVEL_NS)
        if on_half:
            half.append(span)
        if on_one:
            one.append(span)
        for k in range(count):
            pixels[k].append(span)
    lines += digital("half", "cal_half", half) + digital("one", "cal_one", one)
    for k in range(PIXELS):
        lines += digital(f"en{k}", f"en{k}", pixels[k])
        lines.append(f"Xpix{k} pix en{k} VBN 0 unit_source")

    # codes 16 while the main input steps, then both replicas through the listed codes
    bits = [[] for _ in range(5)]
    for bit in range(5):
        if 16 >> bit & 1:
            bits[bit].append((0.0, codes[0]))
        for start, code in zip(codes, STATIC_CODES):
            if code >> bit & 1:
                bits[bit].append((start, start + STATIC_LEVEL_NS))
    for bit in range(5):
        lines += digital(f"code{bit}", f"code{bit}", bits[bit])
        lines += [f"Rone{bit} code{bit} t_one{bit} 1", f"Rstrobe{bit} code{bit} t_strobe{bit} 1"]
    lines += core_and_replicas() + decision_loads()
    vectors = ["v(out_main)", "v(out_one)", "v(out_strobe)", "i(Vsense)", "i(Vcal_sense)"]
    return "\n".join(lines + control(f"tran 20p {stop:.3f}n 0 0.25n", wrdata="static.dat", vectors=vectors)) + "\n"


# calibration codes at settled currents

def calibration_deck(header, netlist, vdd):
    """The threshold search on operating points: with the calibration current on, a trial bit stays set
    while the replica's output lies above OUT_MAIN, that is while its reference current lies below the
    calibration current."""
    lines = head("Trim codes from operating points", header, netlist)
    lines += input_network() + code_bits("w", 16)
    lines += code_bits("t_one", 0) + code_bits("t_strobe", 0)
    lines += level("half", "cal_half", False) + level("one", "cal_one", False)
    lines += [IDLE_SOURCE.format(k=k) for k in range(PIXELS)]
    lines += core_and_replicas() + decision_loads()
    lines += [".control", "set num_threads=1", f"alter vhalf = {vdd}"]
    for name, extra in (("one", []), ("strobe", [f"alter vone = {vdd}"])):
        trial = ["op", "let main_v = v(out_main)", f"let reference_v = v(out_{name})",
                 f"echo {name} trial $&trial main $&main_v reference $&reference_v"]
        lines += extra + search_loop([(f"vt_{name}{bit}", vdd) for bit in range(5)], trial,
                                     "reference_v > main_v", f"{name}_code")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# width lock

WIDTH_START_NS = 2.0
WIDTH_PERIOD_NS = 10.0
MONOSTABLE_DEC_NS = 3.0


def search_loop(sources, trial_lines, decision, label):
    """ngspice control lines of a five-bit search from the most significant bit: each trial sets the
    code on the sources, runs trial_lines and keeps its bit while the condition 'decision' holds."""
    lines = ["let code = 0", "let bit = 16", "while bit > 0.5", "  let trial = code + bit"]
    for index, (source, high) in enumerate(sources):
        lines += [f"  let level = floor(trial / {2 ** index}) - 2 * floor(trial / {2 ** (index + 1)})",
                  f"  alter {source} = $&level * {high}"]
    lines += ["  " + line for line in trial_lines]
    lines += [f"  if {decision}", "    let code = trial", "  end", "  destroy all", "  let bit = bit / 2", "end",
              f"echo {label} = $&code"]
    return lines


def width_deck(header, netlist, vdd):
    """The width search on the replica, then the output monostable at the locked code."""
    lines = head("Width lock and output monostable", header, netlist)
    lines += ["Xbias VBN VBD VBT VBC w0 w1 w2 w3 w4 vdd 0 bias_gen",
              "XCw_width VBD 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0"] + code_bits("w", 0)

    # START stays high past the run, so that a replica slower than one period is still timed
    stop = WIDTH_START_NS + 1.3 * WIDTH_PERIOD_NS
    lines += digital("start", "start", [(WIDTH_START_NS, stop + 1.0)], 0.05, "50")
    lines += ["Xwidth_offset start 0 0 vdd vdd launch sky130_fd_sc_hd__buf_1",
              "Xwidth launch width_end VBD vdd 0 width_replica",
              "Xend_load width_end 0 0 vdd vdd end_load sky130_fd_sc_hd__inv_1"]

    # output monostable, its decision from a kit inverter as from the comparator's output stage
    lines += level("enable", "enable", True)
    lines += ["Vdec_source dec_source 0 pwl(0 {vdd} "
              f"{MONOSTABLE_DEC_NS:.3f}n {{vdd}} {MONOSTABLE_DEC_NS + 0.05:.3f}n 0 "
              f"{MONOSTABLE_DEC_NS + 6:.3f}n 0 {MONOSTABLE_DEC_NS + 6.05:.3f}n {{vdd}})",
              "Rdec_source dec_source dec_drive 50",
              "Xdec_driver dec_drive 0 0 vdd vdd dec sky130_fd_sc_hd__inv_2",
              "XCw_dec dec 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1",
              "Xmono dec enable pulse VBD vdd 0 monostable",
              "XCpulse pulse 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0",
              "Xpulse_load pulse 0 0 vdd vdd pulse_load sky130_fd_sc_hd__inv_2"]

    # a replica end that never comes within the run counts as slower than one period
    trial = [f"tran 10p {stop:.3f}n 0 20p",
             "let end_edge = -1",
             f"meas tran start_edge when v(start)={vdd / 2} rise=1",
             f"meas tran end_edge when v(width_end)={vdd / 2} rise=1",
             "let replica_ns = -1",
             "if end_edge > 0",
             "  let replica_ns = (end_edge - start_edge) * 1e9",
             "end",
             "echo width trial $&trial replica $&replica_ns"]
    control = [".control", "set num_threads=1", "save v(start) v(width_end) v(dec) v(pulse)"]
    control += search_loop([(f"vw{bit}", vdd) for bit in range(5)], trial,
                           f"(replica_ns < 0) or (replica_ns >= {WIDTH_PERIOD_NS})", "width_code")
    for index in range(5):
        control += [f"let level = floor(code / {2 ** index}) - 2 * floor(code / {2 ** (index + 1)})",
                    f"alter vw{index} = $&level * {vdd}"]
    control += [f"tran 10p {MONOSTABLE_DEC_NS + 8:.3f}n 0 20p",
                f"meas tran dec_edge when v(dec)={vdd / 2} rise=1",
                f"meas tran pulse_rise when v(pulse)={vdd / 2} rise=1",
                f"meas tran pulse_fall when v(pulse)={vdd / 2} fall=1",
                "let output_delay_ns = (pulse_rise - dec_edge) * 1e9",
                "let output_width_ns = (pulse_fall - pulse_rise) * 1e9",
                "echo output_delay_ns = $&output_delay_ns",
                "echo output_width_ns = $&output_width_ns",
                "rusage totiter", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# pulse run at the calibrated codes

def pulse_plan():
    """Stimuli of the pulse run in ns: a bench-driven unit step, then aligned pixel pulses of 1, 2 and 3
    units, shared by the transistor and the model decks."""
    return {"step_on": 4.0, "step_off": 10.0, "pulses": [(15.0, 1), (23.0, 2), (31.0, 3)], "stop": 38.0}


def hit_intervals(plan):
    """SPAD hit intervals (rise, fall) in ns for each pixel."""
    hits = [[] for _ in range(PIXELS)]
    for start, count in plan["pulses"]:
        for k in range(count):
            hits[k].append((start, start + TRIGGER_NS))
    return hits


STEP_SOURCE = PIXELS - 1


def pulse_deck(header, netlist, root, width_code, one_code, strobe_code):
    plan = pulse_plan()
    lines = head("Pixel pulses and a unit step at the calibrated codes", header, netlist)
    lines += pixel_includes(root) + input_network() + code_bits("w", width_code)
    lines += code_bits("t_one", one_code) + code_bits("t_strobe", strobe_code)
    lines += level("half", "cal_half", False) + level("one", "cal_one", False) + level("enable", "enable", True)
    for k, intervals in enumerate(hit_intervals(plan)):
        if intervals:
            lines += digital(f"hit{k}", f"hit{k}", intervals) + pixel(k)
        elif k == STEP_SOURCE:
            lines += digital("step", "step", [(plan["step_on"], plan["step_off"])])
            lines += [f"Vstep_sense pix step_drain 0", "Xstep step_drain step VBN 0 unit_source"]
        else:
            lines.append(IDLE_SOURCE.format(k=k))
    lines += core_and_replicas() + decision_loads()
    vectors = ["v(out_main)", "v(dec_one)", "v(dec_strobe)", "i(Vsense)", "i(Vstep_sense)",
               "v(trig0)", "v(trig1)", "v(trig2)"]
    tran = f"tran 10p {plan['stop']:.3f}n 0 40p"
    return "\n".join(lines + control(tran, wrdata="pulses.dat", vectors=vectors)) + "\n"


# comparator run at the calibrated codes

def comparator_plan():
    """Bench current steps past both thresholds, each held 5 ns, then for each threshold a ramp up, a
    hold, a ramp down and a hold."""
    plan = {"step_levels": [0.6, 0.7, 1.0, 1.6, 1.7, 2.0, 2.5], "step_hold": 5.0, "ramp_ns": 10.0, "ramp_hold": 3.0}
    plan["steps"] = [4.0 + 8.0 * index for index in range(len(plan["step_levels"]))]
    ramp = plan["steps"][-1] + 9.0
    span = 2 * (plan["ramp_ns"] + plan["ramp_hold"])
    plan["ramps"] = {"one": (ramp, 0.25, 0.75), "strobe": (ramp + span + 2.0, 1.25, 1.75)}
    plan["stop"] = ramp + 2 * span + 4.0
    return plan


def bench_current(plan):
    """PWL points (ns, units) of the bench current: the steps, then the ramps."""
    points = [(0.0, 0.0)]
    edge = 0.1
    for start, value in zip(plan["steps"], plan["step_levels"]):
        points += [(start, 0.0), (start + edge, value), (start + plan["step_hold"], value),
                   (start + plan["step_hold"] + edge, 0.0)]
    length, hold = plan["ramp_ns"], plan["ramp_hold"]
    for name in ("one", "strobe"):
        start, low, high = plan["ramps"][name]
        points += [(start - 1.0, points[-1][1]), (start - 1.0 + edge, low), (start, low), (start + length, high),
                   (start + length + hold, high), (start + 2 * length + hold, low),
                   (start + 2 * (length + hold), low)]
    points += [(points[-1][0] + edge, 0.0), (plan["stop"], 0.0)]
    return points


def comparator_deck(header, netlist, width_code, one_code, strobe_code, unit_a):
    plan = comparator_plan()
    lines = head("Comparator delays and crossings at the calibrated codes", header, netlist)
    lines += input_network() + code_bits("w", width_code)
    lines += code_bits("t_one", one_code) + code_bits("t_strobe", strobe_code)
    lines += level("half", "cal_half", False) + level("one", "cal_one", False)
    lines += [IDLE_SOURCE.format(k=k) for k in range(PIXELS)]
    lines += current("bench", "sum", bench_current(plan), unit_a)
    lines += core_and_replicas() + decision_loads()
    vectors = ["v(out_main)", "v(out_one)", "v(out_strobe)", "v(dec_one)", "v(dec_strobe)"]
    tran = f"tran 10p {plan['stop']:.3f}n 0 80p"
    return "\n".join(lines + control(tran, wrdata="comparators.dat", vectors=vectors)) + "\n"


# window sweep

WINDOW_HIT_NS = 1.5


def window_deck(header, netlist, root, width_code, one_code, strobe_code, vdd, high_ns, resolution_ns):
    """Two unit pulses at a skew, halved between an aligned pair and high_ns until the interval is no
    wider than resolution_ns: the largest skew that still raises DEC_STROBE."""
    lines = head("Window sweep by bisection", header, netlist)
    lines += pixel_includes(root) + input_network() + code_bits("w", width_code)
    lines += code_bits("t_one", one_code) + code_bits("t_strobe", strobe_code)
    lines += level("half", "cal_half", False) + level("one", "cal_one", False) + level("enable", "enable", True)
    lines += digital("hit0", "hit0", [(WINDOW_HIT_NS, WINDOW_HIT_NS + TRIGGER_NS)])
    lines += [f"Vhit1 hit1_source 0 pulse(0 {vdd} {WINDOW_HIT_NS}n {EDGE_NS}n {EDGE_NS}n {TRIGGER_NS}n 1u)",
              "Rhit1 hit1_source hit1 1k"]
    for k in range(2):
        lines += pixel(k)
    lines += [IDLE_SOURCE.format(k=k) for k in range(2, PIXELS)]
    lines += core_and_replicas() + decision_loads()
    # each trial runs until 4 ns after its second hit, by which time a STROBE decision has come
    control = [".control", "set num_threads=1", "save v(dec_strobe)",
               "let low = 0", f"let high = {high_ns}",
               f"while high - low > {resolution_ns * (1 + 1e-6)}",
               "  let skew = (low + high) / 2",
               f"  let start = ({WINDOW_HIT_NS} + skew) * 1e-9",
               "  let stop = start + 4e-9",
               f"  alter @vhit1[pulse] = [ 0 {vdd} $&start {EDGE_NS * 1e-9} {EDGE_NS * 1e-9} "
               f"{TRIGGER_NS * 1e-9} 1e-06 ]",
               "  tran 10p $&stop 0 40p",
               f"  meas tran idle_v max v(dec_strobe) from=0 to={WINDOW_HIT_NS}n",
               f"  meas tran peak_v max v(dec_strobe) from={WINDOW_HIT_NS}n to=$&stop",
               "  echo window trial $&skew idle $&idle_v peak $&peak_v",
               f"  if peak_v > {vdd / 2}",
               "    let low = skew",
               "  else",
               "    let high = skew",
               "  end",
               "  destroy all",
               "end",
               "echo window_ns = $&low",
               "rusage totiter", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# model decks

MODEL_PORTS = " ".join(f"trig{k}" for k in range(PIXELS)) + \
    " one strobe out_main ref_one ref_strobe dec_one dec_strobe sum vdd 0"


def model_card(params):
    """The .model line of the row model, with every fitted parameter."""
    words = [f"{name}={value:.9g}" if isinstance(value, float) else f"{name}={value}"
             for name, value in sorted(params.items())]
    lines = [".model row coincidence_row"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return lines


def trigger_source(k, times_ns, vdd_value, node=None):
    """A trigger line high for TRIGGER_NS from each time, with 0.1 ns edges, centred on the given times."""
    node = node or f"trig{k}"
    if len(times_ns) == 0:
        return [f"Vtrig{k} {node} 0 0"]
    points = ["0 0"]
    for time in times_ns:
        points.append(f"{time - 0.05:.5f}n 0 {time + 0.05:.5f}n {vdd_value} "
                      f"{time + TRIGGER_NS - 0.05:.5f}n {vdd_value} {time + TRIGGER_NS + 0.05:.5f}n 0")
    text = f"Vtrig{k} {node} 0 pwl(" + " ".join(points) + ")"
    return [text]


def model_deck(params, vdd_value, triggers_ns, stop_ns, bench_points=None, unit_a=None, vectors=(),
               wrdata=None, max_step_ns=None, title="Row model"):
    lines = [title, f".param vdd={vdd_value}", f"VDD vdd 0 {vdd_value}"]
    for k in range(PIXELS):
        lines += trigger_source(k, triggers_ns[k] if k < len(triggers_ns) else [], vdd_value)
    if bench_points is not None:
        lines += current("bench", "sum", bench_points, unit_a)
    lines += ["Nrow " + MODEL_PORTS + " row"] + model_card(params)
    step = f" 0 {max_step_ns}n" if max_step_ns else ""
    tran = f"tran 20p {stop_ns:.4f}n{step}"
    return "\n".join(lines + control(tran, wrdata=wrdata, vectors=vectors)) + "\n"
