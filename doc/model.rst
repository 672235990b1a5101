Row model
=========

``model/coincidence_row.va`` is a continuous-time Verilog-A model of the whole row for OpenVAF. It
contains the twelve pixel monostables, the summing node and the main TIA, the two replica references,
the two comparators and the two output monostables. Every state is an internal node that obeys a
first-order equation, so the model needs no events, no ``transition`` and no ``absdelay``, which
OpenVAF compiles but gets wrong. The model bench (``model/bench.py``) fits its parameters to transistor
runs with the extracted core at each corner, runs the model on the same stimuli and prints how far the
two differ. ``make poisson`` then drives the fitted model with Poisson pixel streams.

Ports
-----

==============  =========  ==============================================================
Port            Direction  Function
==============  =========  ==============================================================
TRIG0..TRIG11   in         pixel triggers; a rising edge through VDD/2 starts a unit pulse
ONE             out        output monostable on DEC_ONE, 0 or VDD
STROBE          out        output monostable on DEC_STROBE, 0 or VDD
OUT_MAIN        out        main TIA output, volts
REF_ONE         out        ONE replica output, volts
REF_STROBE      out        STROBE replica output, volts
DEC_ONE         out        ONE comparator decision, 0 or VDD
DEC_STROBE      out        STROBE comparator decision, 0 or VDD
SUM             test       summing node; a current sunk here adds to the pixels
VDD, VSS        supply     logic levels are read and driven against them
==============  =========  ==============================================================

Every output is a voltage behind 1 Ohm. SUM is held near VSS through ``r_in``, and its voltage is
``-r_in`` times the input current, pixels included, so you can watch the pixel current on it.

Equations
---------

The logic states use a smooth step ``S(x, w) = (1 + tanh(x/w))/2`` and a slewed stage: a state ``s``
between -1 and +1 that obeys ``T ds/dt = ln2 (d - |d| s)`` for a drive ``d`` of -1 to +1, so that it
crosses zero a time ``T`` after a full drive changes sign.

Pixels
   Each pixel is a monostable of length ``t_pix + w_pix``. A rising trigger sets a latch ``q`` through
   an edge detector, whose set term is the part of the trigger level above its own lag of ``tau_lag``,
   so a trigger held high never sets it twice. A ramp rises at ``q/(t_pix + w_pix)`` and
   clears the latch when it reaches one. The pixel sinks ``pulse_units`` units while the ramp lies
   between ``t_pix/(t_pix + w_pix)`` and one, which gives a pulse of ``w_pix`` that starts ``t_pix``
   after the trigger. A trigger while the latch is set is ignored. A cubic term holds the latch at 0 or
   1 between set and clear.

Summing node and main TIA
   The input current is ``x`` units above the pedestal, the sum of the pixel pulses and of any current
   sunk from SUM divided by ``unit_a``. The target level is a piecewise-linear static transfer ``f(x)``
   through nine knots ``(x0, v0)`` to ``(x8, v8)``, extended by its end segments. OUT_MAIN follows it
   through a second-order section, ``y'' + 2 zeta omega0 y' + omega0^2 y = omega0^2 f(x)``.

References
   REF_ONE is ``f(0.5 + (code_one - 16) dac_step + offset_one)`` and REF_STROBE the same with 1.5 u,
   ``code_strobe`` and ``offset_strobe``. The replicas carry DC currents, so the references are static.

Comparators
   Each comparator integrates its overdrive ``od = REF - OUT_MAIN + offset_v + hysteresis_v c/2`` into a
   limited state ``c`` with ``k dc/dt = ln2 (od - |od| c)``, which starts at -1 and crosses zero
   ``k/|od|`` after a constant overdrive appears. A slewed stage with ``T = t0`` follows the sign of
   ``c``, and DEC is high while that stage is above zero. The delay after a step of overdrive is
   therefore ``t0 + k/|od|``. The hysteresis term moves the threshold by ``hysteresis_v/2`` against the
   present decision.

Output monostables
   ONE and STROBE are monostables of length ``t_out + w_out`` on the rising edge of DEC, built as the
   pixel's, and high for ``w_out`` from ``t_out`` after DEC rises.

Time step
   The model bounds each time step to half the time a comparator state needs to reach zero at its
   present rate, and to 0.95 of the time a ramp needs to reach its next threshold, with a floor of 5 ps.
   Between events the step is limited only by the simulator, so long idle stretches cost little.

Parameters
----------

The bench writes every parameter on the ``.model`` line. The shape parameters (``tau_q``, ``tau_lag``,
``tau_reset``, ``edge_v``, ``ramp_w``, ``race_w``, ``latch_gain``, ``hold_gain``, ``leak``, ``leak_v``)
keep their defaults, and ``one_enable = 0`` holds the ONE comparator and its monostable idle in runs
that count STROBE alone.

==================================  ==================================================================
Parameter                           Source
==================================  ==================================================================
``unit_a``                          mean current of a pixel source over the static levels with one to
                                    five pixels on, through a sense source
``pulse_units``                     mean rise of the total SUM current per pixel over those levels, in
                                    units (1.008 at tt)
``x0..x8``, ``v0..v8``              settled OUT_MAIN and SUM current at the pedestal plus 0, 0.55, 1,
                                    1.55, 2, 3, 4, 5 and 12 units, static run
``omega0``, ``zeta``                second-order fits to both edges of a unit step, pulse run
``t_pix``, ``w_pix``                trigger to current delay and current pulse width of one pixel at
                                    the locked WIDTH, pulse run, then corrected on the model
``code_one``, ``code_strobe``       threshold search on operating points, calibration run
``offset_one``, ``offset_strobe``   replica output at its code, placed on the transfer, comparator run
``t0_*``, ``k_*``, ``offset_v_*``   Gauss-Newton fit of the model's own step delays and ramp centres
                                    to the transistors', comparator run
``hysteresis_v_*``                  difference of the ramp crossings beyond the model's own, at least
                                    zero
``t_out``, ``w_out``                output monostable at the locked WIDTH, width run, then corrected
                                    on the model
``r_in``                            fixed at 100 Ohm, which only scales the SUM voltage
==================================  ==================================================================

The unit is the current of a pixel source on its own, not with all twelve on, because with all twelve
on each source carries less (7 % less at slow). The all-on level is the last knot of the transfer.

The trim codes come from operating points, because the calibration sinks settle more slowly than the
static run holds each level. At tt the half-unit calibration level reads 0.551 u 5 ns after it turns
on and 0.517 u settled, which moves the ONE code from 17 to 16. The calibration holds each trial for
two clock cycles.

Model bench
-----------

The bench is the command bench ``model`` of ``signoff/coincidence.toml``. Run it at one corner with::

    signoff sim signoff/coincidence.toml model --corner tt --samples 0 --out build/scratch/model_tt

Every run writes its own decks in ``$SIGNOFF_DIR``, includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` (the core as extracted), compiles the model there with ``openvaf`` and loads it
through a ``.spiceinit`` of that folder. It exits non-zero when a simulation, a measure or a fit
fails. The transistor runs are the following.

============  ==============================================================  ==========================
Run           Circuit and stimulus                                            Gives
============  ==============================================================  ==========================
static        core, bias_gen, cal_inject, twelve unit sources and two trim    unit, transfer knots,
              DACs; levels of 5 ns, then the DAC codes 8 to 24                replica offsets
calibration   as static, operating points with the calibration currents on    trim codes
width         bias_gen, buf_1 and width_replica with the five-bit search in   WIDTH, output pulse width
              ngspice, then a monostable driven by a kit inverter             and delay
pulse         core at the codes, three pixel cells behind SPAD front ends     omega0, zeta, pixel pulse,
              and a bench-driven unit source; a unit step, then aligned       transistor transimpedance
              pulses of 1, 2 and 3 units
comparator    core at the codes; bench current steps to 0.6 to 2.5 units,     delays against overdrive,
              then ramps of 0.05 u/ns across each threshold                   thresholds
window        core at the codes and two pixel cells; bisection on the skew    swept window
              in ngspice between 0 and 2.56 ns to 0.02 ns
============  ==============================================================  ==========================

The searches and the bisection run as ngspice control loops in one deck each. The bench reads every
trial they print and repeats the search on them, and it fails when the two end apart. The aligned
pair of the pulse run must give STROBE and the single pulse ONE without STROBE, which is also the low
end of the bisection.

It then runs the model on the same triggers and bench currents, corrects the pulse timing three times,
fits the comparators and prints these figures.

========================  ==========================================================  ==============================
Figure                    Meaning                                                     Row
========================  ==========================================================  ==============================
transimpedance_error_pct  fall of OUT_MAIN per unit at the end of each aligned pulse  model_transimpedance, +-5 %
                          of 1, 2 and 3 units, model against transistors; one for
                          each pulse
transimpedance_kohm       1 u chord of OUT_MAIN over the unit, transistors            model_transimpedance_kohm, 3
                                                                                      to 8 kOhm (own row)
window_error_pct          window estimate of the model's Poisson run against the      model_window, +-10 % (stretch)
                          same estimate on an event-level replay of its triggers
window_swept_ns           window swept on the transistors                             none
window_model_ns           window estimate of the model's Poisson run                  none
window_replay_ns          window estimate of the replay                               none
========================  ==========================================================  ==============================

The Poisson run drives all twelve pixels at 4 MHz for about 500 STROBE events, in segments of 20 us
with the seeds 1000, 1001 and so on. The estimate is the STROBE rate over twice the sum of the pair products of the
delivered trigger rates. The replay gives each trigger a pulse of the transistors' width and counts a
STROBE once two or more pulses have overlapped for the pulse width less the swept window, so the
pile-up of both sides is the same and cancels in the error.

The bench also writes ``$SIGNOFF_DIR/model_params.json``, which ``make poisson`` and the datasheet
read. Its keys are ``corner``, ``vdd``, ``unit_a``, ``pulse_units``, ``level_labels``,
``levels_units``, ``out_main_v`` (transistors), ``model_out_main_v`` (the model on the same levels),
``transimpedance_kohm``, ``codes``, ``replica_volts``, ``replica_offsets``, ``omega0``, ``zeta``,
``step_fits``, ``comparators`` (t0, k, offset, hysteresis, and the step delays and ramp crossings of
both), ``widths``, ``transimpedance``, ``window_swept_ns``, ``window_trials``,
``model_window_swept_ns``, ``poisson``, ``model_params`` (the ``.model`` parameters) and ``cpu_s``.

Results
-------

These figures come from ``signoff sim signoff/coincidence.toml model --corner CORNER --samples 0``
on 2026-12-21, with the core extracted; the tt run is the one that ``make poisson`` made, and slow and
fast ran side by side on two cores. The unit, the codes, the pulse and the swept window come from the
extracted core, omega0 and zeta are its fits, and the window estimates come from the model.

======================================  ==============  ==============  ==============
Figure                                  tt              slow            fast
======================================  ==============  ==============  ==============
unit (uA)                               21.20           19.27           23.43
transimpedance_kohm                     3.385           3.275           3.364
trim codes ONE / STROBE, WIDTH          16 / 16, 15     16 / 15, 20     16 / 16, 13
omega0 (Grad/s), zeta                   3.43, 0.765     3.29, 0.818     3.58, 0.766
pixel pulse (ns)                        2.540           2.517           2.541
transistors, mV per unit at 1, 2, 3 u   70.5, 67.4,     61.8, 58.7,     77.2, 74.9,
                                        63.0            54.8            72.0
transimpedance_error_pct at 1, 2, 3 u   +1.03, -1.03,   -0.25, -0.85,   +1.21, -1.19,
                                        +0.21           +0.52           -2.40
window swept, transistors (ns)          1.76            1.70            1.88
window swept, model (ns)                1.66            1.58            1.74
window estimate, model / replay (ns)    1.558 / 1.618   1.615 / 1.619   1.605 / 1.712
window_error_pct                        -3.70           -0.22           -6.24
CPU of the whole bench (s)              151             174             173
======================================  ==============  ==============  ==============

At tt the CPU time splits into 6.6 s for the static run, 4.4 s for the codes, 13.6 s for the width
lock, 16.9 s for the pulse run, 13.4 s for the comparator run, 29.4 s for the window sweep, 5.9 s for
the model fit and its window, and 56.7 s for the Poisson run.

The comparator fit leaves step delays within 0.07 ns of the transistors'. Its hysteresis comes out as
zero at every corner, because the model's own delay already spreads the two ramp crossings further
than the transistors' do. The estimate at 4 MHz lies below the swept window because of pile-up, on
both sides alike.

Planted fault
-------------

``tests/faults/tia_feedback_resistor.patch`` draws the TIA feedback resistor XR1 at l=3 where l=30 was
meant. The layout script reads ``spice/tia.sp``, so the drawn core follows after ``make extracted``.
In a copy of the project with the patch applied and the core extracted again, the model bench at tt
(``signoff sim signoff/coincidence.toml model --corner tt --samples 0``, 2026-12-21, extracted core)
gave an idle OUT_MAIN of 1.724 V and 1.859 kOhm, and row model_transimpedance_kohm missed its limit
of 3 kOhm. The model itself still followed the faulty transistors within 1 %.

Poisson streams
---------------

``make poisson`` runs the model bench at tt through ``signoff sim``, then drives the model with seeded
Poisson streams on all twelve pixels at 0.25, 0.5, 1, 2 and 4 MHz per pixel, each rate sized for about
500 STROBE events and split into segments of about 2000 triggers, on up to three worker processes
(``POISSON_WORKERS``, 3 by default). Each rate is scored as in the bench, against the replay at the
swept window. The record ``doc/records/poisson.txt`` gives the command, the commit, the seeds, the
trigger and STROBE counts, the windows with their statistical error, the CPU time, the peak memory and
any failure, and it ends on the verdict. In the record of 2026-12-21 (``make poisson
POISSON_WORKERS=2``, model at tt), the model lies 3.5 to 4.5 % below its replay at every rate, with a
statistical error near 4.7 % for each, and the 102 segments took 2261 s of CPU.

Using the model
---------------

Compile the model and load it from a ``.spiceinit`` in your run folder::

    openvaf model/coincidence_row.va -o coincidence_row.osdi
    echo "osdi /absolute/path/coincidence_row.osdi" >> .spiceinit

Give every parameter on the ``.model`` line, because the model declares no instance parameters, and
take the values from ``model_params`` in a ``model_params.json`` of your corner::

    Nrow trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 trig8 trig9 trig10 trig11
    + one strobe out_main ref_one ref_strobe dec_one dec_strobe sum vdd 0 row
    .model row coincidence_row unit_a=2.12e-05 omega0=3.43e+09 zeta=0.765 ...

Give the transient a largest step of its own (50 ns is enough for long runs), because ngspice
otherwise limits it to the print step.

Limits
------

The comparator follows ``t0 + k/|od|`` after a step. A semi-latch answers a slow ramp sooner than
an integrator of this form does, so the model's ramp crossings lie further apart than the
transistors'. The static transfer is settled after 5 ns, while the main TIA keeps a slow tail of
1 to 4 % of a step, so the model's OUT_MAIN reaches its level sooner than the transistors'. Mismatch
samples and the crossed corners are not fitted.
