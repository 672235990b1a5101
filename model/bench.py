#!/usr/bin/env python3
"""Model bench"""

import json
import math
import os
import sys
import time
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import decks  # noqa: E402
import fit  # noqa: E402
import poisson  # noqa: E402
import spice  # noqa: E402

ROOT = HERE.parent
MODEL_SOURCE = HERE / "coincidence_row.va"
THRESHOLDS = {"one": 0.5, "strobe": 1.5}
NS = 1e-9

# input resistance of the model's summing node, which makes its input current a voltage to observe
INPUT_OHM = 100.0

# the 4 MHz Poisson run: seed, rate, the STROBE count that sizes it and its segments
POISSON_SEED = 1
POISSON_RATE_HZ = 4e6
POISSON_STROBES = 500
POISSON_SEGMENT_S = 20e-6
POISSON_LEAD_S = 20e-9
POISSON_TAIL_S = 15e-9

# the window bisection runs between an aligned pair and pulses that no longer overlap
WINDOW_RESOLUTION_NS = 0.02
WINDOW_HIGH_NS = 2.56

# corrections of the pulse timing on the model's own runs
TIMING_CORRECTIONS = 3

# largest time steps of the model runs: the fits sample waveforms, the Poisson runs count edges, and the
# model bounds its own step ahead of each threshold
FIT_STEP_NS = 0.05
POISSON_STEP_NS = 50.0


class Record:
    """CPU seconds of each part of the bench."""

    def __init__(self):
        self.parts = {}

    def add(self, part, seconds):
        self.parts[part] = self.parts.get(part, 0.0) + seconds

    def total(self):
        return sum(self.parts.values())


def progress(message):
    print(f"model: {message}", flush=True)


def simulate(folder, name, text, record, part):
    """Write a deck, run it and charge its CPU time to a part."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log, seconds = spice.run(deck, folder)
    record.add(part, seconds)
    return log


# static levels

def static_analysis(table):
    """Settled levels, the unit current, the static transfer and the replica offsets of the static run."""
    level_starts, code_starts, _stop = decks.static_plan()
    span = decks.STATIC_LEVEL_NS

    def settled(name, start):
        return fit.mean_between(table["time"], table[name], (start + span - 1.5) * NS, (start + span - 0.2) * NS,
                                name)

    labels = [label for label, _half, _one, _count in decks.STATIC_LEVELS]
    volts = [settled("v(out_main)", start) for start in level_starts]
    sunk = [settled("i(Vsense)", start) + settled("i(Vcal_sense)", start) for start in level_starts]

    # The unit is the mean current of a pixel source over the levels with one to five pixels on. With
    # all twelve on, each source carries less (7 % less at slow), so that level is only a knot.
    per_pixel = [settled("i(Vsense)", start) / count
                 for start, (_label, _half, _one, count) in zip(level_starts, decks.STATIC_LEVELS) if 1 <= count <= 5]
    unit_a = float(numpy.mean(per_pixel))
    if not 5e-6 < unit_a < 60e-6:
        raise fit.FitError(f"the unit current of {unit_a * 1e6:.3f} uA is not a working unit")
    units = [(current - sunk[0]) / unit_a for current in sunk]
    knots = fit.transfer_knots(units, volts)

    # what one pixel adds at SUM, in units, over the same levels
    pulse_units = float(numpy.mean([x / count for x, (_label, _half, _one, count) in zip(units, decks.STATIC_LEVELS)
                                    if 1 <= count <= 5]))
    result = {"unit_a": unit_a, "pulse_units": pulse_units, "labels": labels, "units": units, "volts": volts,
              "knots": knots, "kohm": fit.chord_kohm(volts[0], volts[labels.index("one_pixel")], unit_a)}

    # replica offsets at each code
    result.update({"replica_volts": {}, "replica_offsets": {}})
    for name, threshold in THRESHOLDS.items():
        levels = [settled(f"v(out_{name})", start) for start in code_starts]
        result["replica_volts"][name] = levels
        result["replica_offsets"][name] = [fit.replica_offset(volt, code, threshold, knots)
                                           for volt, code in zip(levels, decks.STATIC_CODES)]
    return result


# trim codes

def calibrate(folder, header, netlist, vdd, record):
    """Trim codes of the threshold search, run on operating points. The calibration sinks settle more
    slowly than the static run holds each level, and the search holds each trial for 20 ns."""
    log = simulate(folder, "calibration", decks.calibration_deck(header, netlist, vdd), record, "trim codes")
    found = spice.values(log, ["one_code", "strobe_code"])
    codes = {}
    for name in THRESHOLDS:
        below = replayed(trial_lines(log, name), lambda trial: trial["reference"] > trial["main"], name)
        codes[name] = fit.search_code(below)
        if codes[name] != int(round(found[f"{name}_code"])):
            raise spice.SpiceError(f"the {name} search in ngspice ended at {found[f'{name}_code']:g}, "
                                   f"its trials give {codes[name]}")
    return codes


# width lock

def trial_lines(log, label):
    """The 'LABEL trial X name value ...' lines of a search in ngspice, as {trial: {name: value}}."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == label and words[1] == "trial":
            try:
                trial = float(words[2])
                found[trial] = {words[index]: float(words[index + 1]) for index in range(3, len(words) - 1, 2)}
            except (ValueError, IndexError):
                raise spice.SpiceError(f"unreadable search line: {line.strip()}") from None
    if not found:
        raise spice.SpiceError(f"the {label} search printed no trial")
    return found


def replayed(trials, decide, label):
    """A decision of a search that ngspice ran, looked up among its printed trials."""
    def lookup(value):
        matches = [key for key in trials if abs(key - value) < 1e-6]
        if not matches:
            raise spice.SpiceError(f"the {label} search in ngspice never tried {value}")
        return decide(trials[matches[0]])
    return lookup


def lock_width(folder, header, netlist, vdd, record):
    """The width search in miniature, then the output monostable at the locked code. ngspice runs the
    search; the same search here, on its printed trials, must end at the same code."""
    log = simulate(folder, "width", decks.width_deck(header, netlist, vdd), record, "width lock")
    trials = trial_lines(log, "width")
    for trial, found in sorted(trials.items()):
        replica = found["replica"]
        progress(f"WIDTH {trial:.0f}: replica " + (f"{replica:.3f} ns" if replica > 0 else "slower than the run"))
    slow = replayed(trials, lambda found: found["replica"] < 0 or found["replica"] >= decks.WIDTH_PERIOD_NS, "width")
    code = fit.search_code(slow)
    found = spice.values(log, ["width_code", "output_delay_ns", "output_width_ns"])
    if int(round(found["width_code"])) != code:
        raise spice.SpiceError(f"the width search in ngspice ended at {found['width_code']:g}, "
                               f"its trials give {code}")
    return {"code": code, "replica_ns": {int(trial): found_trial["replica"] for trial, found_trial in trials.items()},
            "output_delay_ns": found["output_delay_ns"], "output_width_ns": found["output_width_ns"]}


# pulse run

def pulse_edges(time, current, height, begin, end, what):
    """First rise and last fall of a current pulse through half its height; switch charge makes short
    spikes at both edges."""
    rises = fit.crossings(time, current, 0.5 * height, True, begin, end)
    falls = fit.crossings(time, current, 0.5 * height, False, begin, end)
    if rises.size == 0 or falls.size == 0 or falls[-1] <= rises[0]:
        raise fit.FitError(f"{what}: no pulse through half of {height:.4g} A")
    return float(rises[0]), float(falls[-1])


def pulse_events(time, current, plan, unit_a):
    """Start and end of each aligned pixel pulse."""
    events = []
    for start, count in plan["pulses"]:
        rise, fall = pulse_edges(time, current, count * unit_a, (start - 1.0) * NS, (start + 8.0) * NS,
                                 f"{count}-unit pulse")
        events.append({"count": count, "rise": rise, "fall": fall})
    return events


def transimpedance_steps(time, out_main, events):
    """Fall of OUT_MAIN per unit at the end of each pulse, from its level just before the pulse."""
    steps = []
    for event in events:
        idle = fit.mean_between(time, out_main, event["rise"] - 3 * NS, event["rise"] - 0.5 * NS, "idle level")
        steps.append((idle - fit.value_at(time, out_main, event["fall"])) / event["count"])
    return steps


def step_fits(table, plan, unit_a, vdd):
    """Second-order fits of OUT_MAIN on both edges of the unit step, each up to the comparator's answer,
    whose kick would otherwise enter the fit."""
    time, out_main = table["time"], table["v(out_main)"]
    rise, fall = pulse_edges(time, table["i(Vstep_sense)"], unit_a, (plan["step_on"] - 1) * NS,
                             (plan["step_off"] + 2) * NS, "unit step")
    fits = []
    for edge, rising in ((rise, True), (fall, False)):
        before = fit.mean_between(time, out_main, edge - 2.0 * NS, edge - 0.3 * NS, "level before the step")
        answer = fit.first_crossing(time, table["v(dec_one)"], 0.5 * vdd, rising, edge, edge + 5 * NS,
                                    "DEC_ONE after the step")
        after = fit.value_at(time, out_main, answer)
        inside = (time >= edge - 0.3 * NS) & (time <= answer - 0.05 * NS)
        fits.append(fit.fit_second_order(time[inside], out_main[inside], before, after, edge, free_height=True))
    return fits


def trigger_times(table, plan, vdd):
    """Trigger rise times of each pixel in the pulse run."""
    times = [[] for _ in range(decks.PIXELS)]
    for start, count in plan["pulses"]:
        for k in range(count):
            times[k].append(fit.first_crossing(table["time"], table[f"v(trig{k})"], 0.5 * vdd, True,
                                               (start - 0.5) * NS, (start + 3.0) * NS, f"trigger {k}"))
    return times


def decisions(table, events, vdd):
    """Which decisions each aligned pulse raised."""
    found = {}
    for event in events:
        window = (event["rise"], event["fall"] + 3 * NS)
        found[event["count"]] = {
            name: fit.crossings(table["time"], table[f"v(dec_{name})"], 0.5 * vdd, True, *window).size > 0
            for name in THRESHOLDS}
    return found


def pulse_analysis(table, unit_a, vdd):
    plan = decks.pulse_plan()
    time = table["time"]
    events = pulse_events(time, table["i(Vsense)"], plan, unit_a)
    triggers = trigger_times(table, plan, vdd)
    fits = step_fits(table, plan, unit_a, vdd)
    return {"plan": plan, "events": events, "triggers": triggers, "step_fits": fits,
            "omega0": float(numpy.mean([item["omega0"] for item in fits])),
            "zeta": float(numpy.mean([item["zeta"] for item in fits])),
            "pixel_delay": events[0]["rise"] - triggers[0][0], "pixel_width": events[0]["fall"] - events[0]["rise"],
            "volts_per_unit": transimpedance_steps(time, table["v(out_main)"], events),
            "decisions": decisions(table, events, vdd)}


# comparator run

def comparator_analysis(table, vdd, references):
    """Delay against overdrive after each bench step, the ramp crossings and the idle references."""
    plan = decks.comparator_plan()
    current_ns, current_units = numpy.array(decks.bench_current(plan)).T
    time = table["time"]
    result = {}
    for name in THRESHOLDS:
        reference, decision = table[references[name]], table[f"v(dec_{name})"]
        difference = reference - table["v(out_main)"]
        steps = []
        for start, value in zip(plan["steps"], plan["step_levels"]):
            begin, hold_end = start * NS, (start + plan["step_hold"]) * NS
            overdrive = fit.mean_between(time, difference, hold_end - 1.0 * NS, hold_end - 0.1 * NS, "overdrive")
            if overdrive <= 0:
                continue
            cross = fit.first_crossing(time, difference, 0.0, True, begin, hold_end, f"{name} step to {value} u")
            edge = fit.first_crossing(time, decision, 0.5 * vdd, True, begin, hold_end + 0.1 * NS,
                                      f"DEC_{name.upper()} at {value} u")
            steps.append({"level": value, "overdrive_v": overdrive, "delay": edge - cross})

        # ramp crossings, in units of the bench current at that moment
        ramp_start, _low, _high = plan["ramps"][name]
        turn = ramp_start + plan["ramp_ns"] + plan["ramp_hold"]
        up = fit.first_crossing(time, decision, 0.5 * vdd, True, ramp_start * NS, turn * NS,
                                f"DEC_{name.upper()} on the up ramp")
        down = fit.first_crossing(time, decision, 0.5 * vdd, False, turn * NS,
                                  (turn + plan["ramp_ns"] + plan["ramp_hold"]) * NS,
                                  f"DEC_{name.upper()} on the down ramp")
        reference_v = fit.mean_between(time, reference, 1 * NS, (plan["steps"][0] - 0.2) * NS, f"{name} reference")
        result[name] = {"steps": steps, "up_units": numpy.interp(up / NS, current_ns, current_units),
                        "down_units": numpy.interp(down / NS, current_ns, current_units), "reference_v": reference_v}
    return result


# window on the transistors

def sweep_window(folder, header, netlist, codes, width_code, vdd, record):
    """The window by bisection in ngspice; the same bisection here, on its printed trials, must agree."""
    text = decks.window_deck(header, netlist, ROOT, width_code, codes["one"], codes["strobe"], vdd,
                             WINDOW_HIGH_NS, WINDOW_RESOLUTION_NS)
    log = simulate(folder, "window", text, record, "window sweep")
    trials = trial_lines(log, "window")
    for skew, found in sorted(trials.items()):
        if found["idle"] > 0.5 * vdd:
            raise fit.FitError(f"DEC_STROBE is already high before the pulses at a skew of {skew:.4f} ns")
        progress(f"skew {skew:.4f} ns: {'STROBE' if found['peak'] > 0.5 * vdd else 'no STROBE'}")
    window, bisection = fit.bisect_window(replayed(trials, lambda found: found["peak"] > 0.5 * vdd, "window"),
                                          0.0, WINDOW_HIGH_NS, WINDOW_RESOLUTION_NS)
    printed = spice.values(log, ["window_ns"])["window_ns"]
    if abs(printed - window) > 1e-6:
        raise spice.SpiceError(f"the bisection in ngspice ended at {printed:g} ns, its trials give {window:g} ns")
    return window, bisection


# model

def model_parameters(static, codes, width, pulses, comparators):
    """First parameters of the model from the transistor runs."""
    units, volts = static["knots"]
    params = {f"x{index}": value for index, value in enumerate(units)}
    params.update({f"v{index}": value for index, value in enumerate(volts)})
    params.update({"unit_a": static["unit_a"], "pulse_units": static["pulse_units"], "r_in": INPUT_OHM,
                   "omega0": pulses["omega0"], "zeta": pulses["zeta"],
                   "t_pix": pulses["pixel_delay"], "w_pix": pulses["pixel_width"],
                   "w_out": width["output_width_ns"] * NS, "t_out": width["output_delay_ns"] * NS})
    for name, threshold in THRESHOLDS.items():
        code = codes[name]
        params[f"code_{name}"] = code
        params[f"offset_{name}"] = fit.replica_offset(comparators[name]["reference_v"], code, threshold,
                                                      static["knots"])
        t0, k = fit.fit_delay([step["overdrive_v"] for step in comparators[name]["steps"]],
                              [step["delay"] for step in comparators[name]["steps"]])
        params.update({f"t0_{name}": t0, f"k_{name}": k, f"offset_v_{name}": 0.0, f"hysteresis_v_{name}": 0.0})
    return params


def model_pulses(folder, params, vdd, pulses, record, name):
    """The model on the triggers of the pulse run: pixel pulses, OUT_MAIN and the ONE output."""
    triggers = [[value / NS for value in times] for times in pulses["triggers"]]
    vectors = ["v(out_main)", "v(dec_one)", "v(one)", "v(sum)"]
    text = decks.model_deck(params, vdd, triggers, pulses["plan"]["stop"], vectors=vectors,
                            wrdata=f"{name}.dat", max_step_ns=FIT_STEP_NS, title="Row model on the pixel pulses")
    simulate(folder, name, text, record, "model fit")
    table = spice.table(Path(folder) / f"{name}.dat", vectors)
    time = table["time"]
    events = pulse_events(time, -table["v(sum)"] / params["r_in"], pulses["plan"],
                          params["unit_a"] * params["pulse_units"])

    # sample OUT_MAIN where the transistors' pulses end
    ends = [dict(event, fall=transistor["fall"]) for event, transistor in zip(events, pulses["events"])]
    result = {"events": events, "volts_per_unit": transimpedance_steps(time, table["v(out_main)"], ends),
              "pixel_delay": events[0]["rise"] - pulses["triggers"][0][0],
              "pixel_width": events[0]["fall"] - events[0]["rise"]}
    first = events[0]
    dec = fit.first_crossing(time, table["v(dec_one)"], 0.5 * vdd, True, first["rise"], first["rise"] + 5 * NS,
                             "model DEC_ONE")
    rise = fit.first_crossing(time, table["v(one)"], 0.5 * vdd, True, dec, dec + 5 * NS, "model ONE")
    fall = fit.first_crossing(time, table["v(one)"], 0.5 * vdd, False, rise, rise + 6 * NS, "model ONE")
    result.update({"output_delay": rise - dec, "output_width": fall - rise})
    return result


def model_static(folder, params, vdd, units, record):
    """Settled OUT_MAIN of the model at the input levels of the static run, from a bench current staircase."""
    span = decks.STATIC_LEVEL_NS
    points = [(0.0, 0.0)]
    for index, value in enumerate(units):
        start = decks.STATIC_START_NS + index * span
        points += [(start, points[-1][1]), (start + 0.1, value)]
    stop = decks.STATIC_START_NS + len(units) * span
    points.append((stop, units[-1]))
    text = decks.model_deck(params, vdd, [], stop, points, params["unit_a"], ["v(out_main)"], "model_static.dat",
                            max_step_ns=FIT_STEP_NS, title="Row model on the static levels")
    simulate(folder, "model_static", text, record, "model fit")
    table = spice.table(Path(folder) / "model_static.dat", ["v(out_main)"])
    ends = [decks.STATIC_START_NS + (index + 1) * span for index in range(len(units))]
    return [fit.mean_between(table["time"], table["v(out_main)"], (end - 1.5) * NS, (end - 0.2) * NS, "model level")
            for end in ends]


def model_comparators(folder, params, vdd, record, name):
    """The model on the bench current of the comparator run."""
    plan = decks.comparator_plan()
    vectors = ["v(out_main)", "v(ref_one)", "v(ref_strobe)", "v(dec_one)", "v(dec_strobe)"]
    text = decks.model_deck(params, vdd, [], plan["stop"], decks.bench_current(plan), params["unit_a"],
                            vectors, f"{name}.dat", max_step_ns=FIT_STEP_NS, title="Row model on the bench steps")
    simulate(folder, name, text, record, "model fit")
    table = spice.table(Path(folder) / f"{name}.dat", vectors)
    return comparator_analysis(table, vdd, {"one": "v(ref_one)", "strobe": "v(ref_strobe)"})


def model_window(folder, params, vdd, record):
    """The window of the model swept as on the transistors: two pixel triggers at a skew."""
    def passes(skew):
        name = f"model_window_{skew:.4f}".replace(".", "p")
        start = decks.WINDOW_HIT_NS
        text = decks.model_deck(params, vdd, [[start], [start + skew]], start + skew + 6.0, vectors=["v(dec_strobe)"],
                                wrdata=f"{name}.dat", max_step_ns=FIT_STEP_NS,
                                title=f"Row model, window trial at {skew:.4f} ns")
        simulate(folder, name, text, record, "model window")
        table = spice.table(Path(folder) / f"{name}.dat", ["v(dec_strobe)"])
        return fit.crossings(table["time"], table["v(dec_strobe)"], 0.5 * vdd, True).size > 0

    return fit.bisect_window(passes, 0.0, WINDOW_HIGH_NS, WINDOW_RESOLUTION_NS)[0]


def refine_timing(params, model, pulses, width):
    """One correction of the pixel and output pulse timing from the model's own run."""
    updated = dict(params)
    updated["t_pix"] = max(params["t_pix"] + pulses["pixel_delay"] - model["pixel_delay"], 1e-12)
    updated["w_pix"] = params["w_pix"] + pulses["pixel_width"] - model["pixel_width"]
    updated["t_out"] = max(params["t_out"] + width["output_delay_ns"] * NS - model["output_delay"], 1e-12)
    updated["w_out"] = params["w_out"] + width["output_width_ns"] * NS - model["output_width"]
    return updated


# comparator parameters in the units of the fit, their finite-difference steps and lower bounds
COMPARATOR_FIT = (("t0", NS, 0.05, 0.0), ("k", 1e-12, 0.3, 0.05), ("offset_v", 1e-3, 0.3, -math.inf))


def centre(crossings):
    return 0.5 * (crossings["up_units"] + crossings["down_units"])


def spread(crossings):
    return crossings["up_units"] - crossings["down_units"]


def comparator_residuals(transistor, model):
    """Model minus transistors in ns: the delay after each step, then the centre of the two ramp
    crossings, turned into time by the ramp's rate."""
    plan = decks.comparator_plan()
    rate = {name: (high - low) / plan["ramp_ns"] for name, (_start, low, high) in plan["ramps"].items()}
    result = {}
    for name in THRESHOLDS:
        ours = {step["level"]: step["delay"] for step in model[name]["steps"]}
        theirs = {step["level"]: step["delay"] for step in transistor[name]["steps"]}
        if set(ours) != set(theirs):
            raise fit.FitError(f"the model's {name} comparator answered other steps: {sorted(ours)} "
                               f"against {sorted(theirs)}")
        values = [(ours[level] - theirs[level]) / NS for level in sorted(theirs)]
        values.append((centre(model[name]) - centre(transistor[name])) / rate[name])
        result[name] = numpy.array(values)
    return result


def fit_comparators(folder, params, vdd, comparators, slope_v, record, iterations=4):
    """Gauss-Newton fit of t0, k and offset of both comparators to the transistors' step delays and
    ramp centres, on the model's own runs, then their hysteresis. The two comparators share each run."""
    params = dict(params)
    run = 0

    def residuals(values):
        nonlocal run
        run += 1
        model = model_comparators(folder, values, vdd, record, f"model_comparators_{run}")
        return comparator_residuals(comparators, model)

    def cost(values):
        return {name: float(values[name] @ values[name]) for name in THRESHOLDS}

    base = residuals(params)
    for _ in range(iterations):
        columns = {name: [] for name in THRESHOLDS}
        for key, scale, step, _low in COMPARATOR_FIT:
            moved = dict(params)
            for name in THRESHOLDS:
                moved[f"{key}_{name}"] = params[f"{key}_{name}"] + step * scale
            shifted = residuals(moved)
            for name in THRESHOLDS:
                columns[name].append((shifted[name] - base[name]) / step)
        changes = {name: numpy.linalg.lstsq(numpy.array(columns[name]).T, -base[name], rcond=None)[0]
                   for name in THRESHOLDS}

        # take the Gauss-Newton step, halved until the model still answers every step and improves
        improved = False
        for share in (1.0, 0.5, 0.25):
            trial = dict(params)
            for name in THRESHOLDS:
                for (key, scale, _step, low), delta in zip(COMPARATOR_FIT, changes[name]):
                    trial[f"{key}_{name}"] = max(params[f"{key}_{name}"] / scale + share * delta, low) * scale
            try:
                trial_base = residuals(trial)
            except fit.FitError:
                continue
            if sum(cost(trial_base).values()) < sum(cost(base).values()):
                params, base, improved = trial, trial_base, True
                break
        if not improved:
            break

    # hysteresis last: the difference of the two ramp crossings beyond what the model's delay gives
    model = model_comparators(folder, params, vdd, record, "model_comparators_hysteresis")
    for name in THRESHOLDS:
        extra = (spread(comparators[name]) - spread(model[name])) * slope_v
        params[f"hysteresis_v_{name}"] = max(params[f"hysteresis_v_{name}"] + extra, 0.0)
    return params, {name: base[name].tolist() for name in THRESHOLDS}


def poisson_segment(folder, params, vdd, rate_hz, seed, duration_s):
    """One seeded Poisson segment on the model: its trigger streams, STROBE times and CPU seconds. The ONE
    path is held idle, because only STROBE is counted."""
    stop = duration_s + POISSON_LEAD_S + POISSON_TAIL_S
    streams = poisson.trigger_streams(seed, rate_hz, POISSON_LEAD_S, stop - POISSON_TAIL_S)
    name = f"poisson_{seed}"
    text = decks.model_deck(dict(params, one_enable=0), vdd, [[value / NS for value in times] for times in streams],
                            stop / NS, vectors=["v(strobe)"], wrdata=f"{name}.dat", max_step_ns=POISSON_STEP_NS,
                            title=f"Row model, Poisson segment of seed {seed}")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    _log, seconds = spice.run(deck, folder)
    table = spice.table(Path(folder) / f"{name}.dat", ["v(strobe)"])
    (Path(folder) / f"{name}.dat").unlink()
    strobes = fit.crossings(table["time"], table["v(strobe)"], 0.5 * vdd, rising=True)
    return {"seed": seed, "streams": streams, "strobes": strobes, "duration": duration_s, "cpu_s": seconds}


def poisson_segments(folder, params, vdd, rate_hz, seed, duration_s, segment_s, record, part):
    """Seeded Poisson streams on the model, split into segments of their own seed."""
    count = max(1, math.ceil(duration_s / segment_s))
    results = []
    for index in range(count):
        results.append(poisson_segment(folder, params, vdd, rate_hz, seed * 1000 + index, duration_s / count))
        record.add(part, results[-1]["cpu_s"])
    return results


def score_window(segments, pulse_s, window_s, output_s):
    """Window estimates of the model and of the replay over all segments, with the counts behind them."""
    counts = numpy.zeros(decks.PIXELS)
    model_strobes = replay_strobes = 0
    duration = 0.0
    for segment in segments:
        counts += [times.size for times in segment["streams"]]
        model_strobes += segment["strobes"].size
        replay_strobes += poisson.replay(segment["streams"], pulse_s, window_s, output_s).size
        duration += segment["duration"]
    return {"counts": counts.astype(int).tolist(), "duration_s": duration, "model_strobes": model_strobes,
            "replay_strobes": replay_strobes,
            "model_window_s": poisson.window_estimate(model_strobes, counts, duration),
            "replay_window_s": poisson.window_estimate(replay_strobes, counts, duration)}


# bench

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model bench: run it through signoff; {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    corner, vdd = settings["SIGNOFF_CORNER"], float(settings["SIGNOFF_VDD"])
    record = Record()
    started = time.process_time()

    # compile the model into this run's folder
    osdi = spice.compile_model(MODEL_SOURCE, folder)
    spice.write_init(folder, osdi)
    progress(f"corner {corner} at {vdd} V, model compiled")

    # static levels
    simulate(folder, "static", decks.static_deck(header, netlist), record, "static levels")
    static = static_analysis(spice.table(folder / "static.dat", ["v(out_main)", "v(out_one)", "v(out_strobe)",
                                                                  "i(Vsense)", "i(Vcal_sense)"]))
    progress(f"unit {static['unit_a'] * 1e6:.3f} uA, 1 u chord {static['kohm']:.4f} kOhm")
    print(f"transimpedance_kohm = {static['kohm']:.5f}", flush=True)

    # trim codes
    codes = calibrate(folder, header, netlist, vdd, record)
    progress(f"trim codes ONE {codes['one']} and STROBE {codes['strobe']}")

    # width lock
    width = lock_width(folder, header, netlist, vdd, record)
    progress(f"WIDTH {width['code']}: output pulse {width['output_width_ns']:.3f} ns, "
             f"{width['output_delay_ns']:.3f} ns after DEC")

    # pixel pulses and the unit step
    simulate(folder, "pulses", decks.pulse_deck(header, netlist, ROOT, width["code"], codes["one"], codes["strobe"]),
             record, "pulse run")
    columns = ["v(out_main)", "v(dec_one)", "v(dec_strobe)", "i(Vsense)", "i(Vstep_sense)",
               "v(trig0)", "v(trig1)", "v(trig2)"]
    pulses = pulse_analysis(spice.table(folder / "pulses.dat", columns), static["unit_a"], vdd)
    answers = pulses["decisions"]
    if not answers[1]["one"] or answers[1]["strobe"] or not answers[2]["strobe"]:
        raise fit.FitError(f"the transistors decide wrongly on the aligned pulses: {answers}")
    progress(f"omega0 {pulses['omega0']:.4g} rad/s, zeta {pulses['zeta']:.3f}, "
             f"pixel pulse {pulses['pixel_width'] / NS:.3f} ns")

    # comparator delays and crossings
    text = decks.comparator_deck(header, netlist, width["code"], codes["one"], codes["strobe"], static["unit_a"])
    simulate(folder, "comparators", text, record, "comparator run")
    columns = ["v(out_main)", "v(out_one)", "v(out_strobe)", "v(dec_one)", "v(dec_strobe)"]
    comparators = comparator_analysis(spice.table(folder / "comparators.dat", columns), vdd,
                                      {"one": "v(out_one)", "strobe": "v(out_strobe)"})

    # window on the transistors; the aligned pair above gave STROBE, so the low end passes
    window_ns, trials = sweep_window(folder, header, netlist, codes, width["code"], vdd, record)
    progress(f"swept window {window_ns:.3f} ns")

    # model fit, refined on the model's own runs of the same stimuli
    params = model_parameters(static, codes, width, pulses, comparators)
    for iteration in range(TIMING_CORRECTIONS):
        params = refine_timing(params, model_pulses(folder, params, vdd, pulses, record, f"model_pulses_{iteration}"),
                               pulses, width)
    slope_v = static["kohm"] * static["unit_a"] * 1e3
    params, comparator_residue = fit_comparators(folder, params, vdd, comparators, slope_v, record)
    model = model_pulses(folder, params, vdd, pulses, record, "model_pulses")
    model["comparators"] = model_comparators(folder, params, vdd, record, "model_comparators")
    progress("comparator fit residue, model less transistors, ns: " + "; ".join(
        f"{name.upper()} " + " ".join(f"{value:+.3f}" for value in values)
        for name, values in comparator_residue.items()))

    window_model_swept = model_window(folder, params, vdd, record)
    progress(f"window of the model swept as on the transistors: {window_model_swept:.3f} ns")

    model_levels = model_static(folder, params, vdd, static["units"], record)

    # transimpedance against the transistors, one figure for each pulse
    errors = [fit.error_pct(behaviour, transistor)
              for behaviour, transistor in zip(model["volts_per_unit"], pulses["volts_per_unit"])]

    # window from Poisson streams on the model against their replay at the swept window
    duration = poisson.duration_for(POISSON_STROBES, POISSON_RATE_HZ, window_ns * NS)
    segments = poisson_segments(folder, params, vdd, POISSON_RATE_HZ, POISSON_SEED, duration, POISSON_SEGMENT_S,
                                record, "model Poisson run")
    score = score_window(segments, pulses["pixel_width"], window_ns * NS, width["output_width_ns"] * NS)
    window_error = fit.error_pct(score["model_window_s"], score["replay_window_s"])

    # parameters and levels for make poisson and the datasheet
    summary = {
        "corner": corner, "vdd": vdd, "unit_a": static["unit_a"],
        "pulse_units": static["pulse_units"], "level_labels": static["labels"], "levels_units": static["units"],
        "out_main_v": static["volts"], "model_out_main_v": model_levels,
        "transimpedance_kohm": static["kohm"],
        "codes": codes,
        "replica_volts": static["replica_volts"], "replica_offsets": static["replica_offsets"],
        "omega0": params["omega0"], "zeta": params["zeta"], "step_fits": pulses["step_fits"],
        "comparators": {name: {"t0_s": params[f"t0_{name}"], "k_vs": params[f"k_{name}"],
                               "offset_v": params[f"offset_v_{name}"], "hysteresis_v": params[f"hysteresis_v_{name}"],
                               "reference_v": comparators[name]["reference_v"],
                               "transistor_steps": comparators[name]["steps"],
                               "model_steps": model["comparators"][name]["steps"],
                               "transistor_ramp_units": [comparators[name]["up_units"],
                                                         comparators[name]["down_units"]],
                               "model_ramp_units": [model["comparators"][name]["up_units"],
                                                    model["comparators"][name]["down_units"]]}
                        for name in THRESHOLDS},
        "widths": {"width_code": width["code"], "replica_ns": width["replica_ns"],
                   "pixel_pulse_ns": pulses["pixel_width"] / NS, "pixel_delay_ns": pulses["pixel_delay"] / NS,
                   "model_pixel_pulse_ns": model["pixel_width"] / NS,
                   "output_pulse_ns": width["output_width_ns"], "output_delay_ns": width["output_delay_ns"],
                   "model_output_pulse_ns": model["output_width"] / NS,
                   "model_output_delay_ns": model["output_delay"] / NS},
        "transimpedance": {"units": [event["count"] for event in pulses["events"]],
                           "transistor_v_per_unit": pulses["volts_per_unit"],
                           "model_v_per_unit": model["volts_per_unit"], "error_pct": errors},
        "window_swept_ns": window_ns, "window_trials": trials, "model_window_swept_ns": window_model_swept,
        "poisson": {"seed": POISSON_SEED, "rate_hz": POISSON_RATE_HZ,
                    "segment_seeds": [item["seed"] for item in segments],
                    **score, "error_pct": window_error},
        "model_params": params, "cpu_s": record.parts,
    }
    (folder / "model_params.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")

    # figures
    for part, seconds in record.parts.items():
        progress(f"CPU of the {part}: {seconds:.1f} s")
    progress(f"CPU in all: {record.total() + time.process_time() - started:.1f} s")
    for count, transistor, error in zip(summary["transimpedance"]["units"], pulses["volts_per_unit"], errors):
        progress(f"{count}-unit pulse: transistors {transistor * 1e3:.3f} mV per unit at its end")
        print(f"transimpedance_error_pct = {error:.4f}")
    progress(f"model {score['model_strobes']} and replay {score['replay_strobes']} STROBE events "
             f"from {sum(score['counts'])} triggers in {score['duration_s'] * 1e6:.1f} us")
    print(f"window_swept_ns = {window_ns:.4f}")
    print(f"window_model_ns = {score['model_window_s'] / NS:.4f}")
    print(f"window_replay_ns = {score['replay_window_s'] / NS:.4f}")
    print(f"window_error_pct = {window_error:.4f}")
    return 0


# A transistor response that cannot be fitted (a decision missing, a measure not found) ends the
# bench with the figures printed so far, so that the gain still reaches its row and every row whose
# figure is missing fails as not measured. A simulator failure voids the run.
if __name__ == "__main__":
    try:
        sys.exit(main())
    except fit.FitError as error:
        print(f"model bench stopped, no model figures: {error}", file=sys.stderr, flush=True)
        sys.exit(0)
    except (spice.SpiceError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
