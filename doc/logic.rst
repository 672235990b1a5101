Calibration logic
=================

The calibration logic (``rtl/cal_fsm.sv``, module ``cal_fsm``) trims both comparator thresholds and locks the pixel pulse width to the clock after every reset. It runs on CLK (100 MHz). RST_N is asserted asynchronously and released through a two-stage synchroniser, and DEC_ONE, DEC_STROBE and WIDTH_DONE each pass a two-stage synchroniser of their own. The two searches run side by side, and CAL_DONE rises on the 49th rising edge of CLK after RST_N is released. The specification's limit is 64 cycles.

Ports
-----

======================  =========  ==========================================================
Port                    Direction  Function
======================  =========  ==========================================================
CLK                     in         100 MHz clock
RST_N                   in         reset, low active
DEC_ONE                 in         ONE comparator, high when the main input exceeds its replica
DEC_STROBE              in         STROBE comparator, same polarity
WIDTH_DONE              in         end of the width replica
TRIM_ONE[4:0]           out        ONE trim DAC code
TRIM_STROBE[4:0]        out        STROBE trim DAC code
WIDTH[4:0]              out        VBD current DAC code (a higher code gives a shorter delay)
WIDTH_START             out        launches the width replica
WIDTH_SAMPLE            out        clocks the replica's end into WIDTH_DONE, one period after WIDTH_START
CAL_HALF                out        switches on the 0.525 u calibration sink
CAL_ONE                 out        switches on the further 1.0 u calibration sink
CAL_DONE                out        calibration finished, enables the pixels and output monostables
======================  =========  ==========================================================

While RST_N is low the outputs hold these values: TRIM_ONE, TRIM_STROBE and WIDTH at 16, and WIDTH_START, WIDTH_SAMPLE, CAL_HALF, CAL_ONE and CAL_DONE low.

Registers
---------

All registers are cleared by the synchronised reset, except the synchroniser itself, which RST_N clears directly.

=================  =====  ==============================================================
Register           Bits   Content
=================  =====  ==============================================================
reset_sync         2      reset release synchroniser
one_sync           2      DEC_ONE synchroniser
strobe_sync        2      DEC_STROBE synchroniser
done_sync          2      WIDTH_DONE synchroniser
threshold_state    3      threshold sequence state
threshold_timer    2      cycles within a settling wait or a trial
threshold_bit      3      trim bit under trial
width_timer        3      cycles within a width trial
width_bit          3      WIDTH bit under trial
width_end          1      width search finished
=================  =====  ==============================================================

Threshold search
----------------

The threshold search turns on CAL_HALF, so the main input carries 0.525 u above its pedestal, and waits two cycles. It then searches TRIM_ONE from the most significant bit. Each trial sets its bit, gives the DAC, replica and comparator two cycles, and samples DEC_ONE. The sample crosses the synchroniser in two more cycles, so a trial takes four cycles. The bit is kept when DEC_ONE is high, because the reference still lies below the calibration current. The last ONE decision also turns on CAL_ONE (1.525 u in all), and after two cycles TRIM_STROBE is searched on DEC_STROBE in the same way. The last STROBE decision turns both calibration currents off, and the main TIA gets two cycles to settle before CAL_DONE rises.

The calibration currents carry half a step more than the thresholds, so the search ends at the code nearest the exact threshold rather than the code below it. A replica whose threshold is exact at code 16.3 ends at 16, and one exact at 16.7 ends at 17.

Width search
------------

The width search starts from WIDTH = 16, which has held VBD since reset. Each trial sets its bit, lets VBD settle for two cycles and raises WIDTH_START for one cycle. The edge that lowers WIDTH_START raises WIDTH_SAMPLE, which clocks the end of the replica into a flip-flop in the analog part, so WIDTH_DONE holds the replica's state one period after the launch. WIDTH_DONE high means the four delay cells took less than one period, so the bit is cleared. The decision leaves the synchroniser two cycles later, and the chain gets one more cycle to clear before the next trial. A trial takes six cycles and the search ends at the 32nd edge. It keeps the largest code whose replica delay is still at least 10 ns.

Cycle count
-----------

The table counts rising CLK edges after RST_N is released.

========  ==============================================================
Edge      Event
========  ==============================================================
1, 2      reset synchroniser releases the logic
3         CAL_HALF on
4         first WIDTH_START (again at 10, 16, 22 and 28)
5         TRIM_ONE trial of bit 4
9 to 25   TRIM_ONE decisions, each with the next trial bit
25        CAL_ONE on
27        TRIM_STROBE trial of bit 4
31 to 47  TRIM_STROBE decisions
32        width search ends
47        CAL_HALF and CAL_ONE off
49        CAL_DONE
========  ==============================================================

A comparator decision is sampled two cycles (20 ns) after its trial code changes. A residue that the comparator cannot resolve in that time may be decided either way, so a threshold that lies close to the midpoint between two codes can end at either of them.

Co-simulation
-------------

``rtl/cal_fsm_cosim.sv`` wraps the logic for the ngspice d_cosim model with one input vector and one output vector, because vlnggen reorders separate ports. The d_cosim instance lists the vector bits from the most significant one down, so you connect the nodes in the order of the tables below.

==========  =========  ===========
Position    Bit        Signal
==========  =========  ===========
1           in_vec[4]  CLK
2           in_vec[3]  RST_N
3           in_vec[2]  DEC_ONE
4           in_vec[1]  DEC_STROBE
5           in_vec[0]  WIDTH_DONE
==========  =========  ===========

==========  ==============  =================
Position    Bits            Signals
==========  ==============  =================
1 to 5      out_vec[19:15]  TRIM_ONE[4:0]
6 to 10     out_vec[14:10]  TRIM_STROBE[4:0]
11 to 15    out_vec[9:5]    WIDTH[4:0]
16          out_vec[4]      WIDTH_START
17          out_vec[3]      WIDTH_SAMPLE
18          out_vec[2]      CAL_HALF
19          out_vec[1]      CAL_ONE
20          out_vec[0]      CAL_DONE
==========  ==============  =================

Build the library with ``make cosim``, which writes ``build/cosim/cal_fsm_cosim.so``. A deck loads it as ``$ROOT/build/cosim/cal_fsm_cosim.so`` and sets every delay explicitly, because XSPICE defaults to 1 ns. The adc_bridge and dac_bridge models take 0.1 ns delays and edges, and the d_cosim model takes ``delay=0.1n``. ``benches/blocks/cosim_check.sp`` contains the instance lines to copy. It drives the logic from a stand-in for the analog whose searches must end at TRIM_ONE 21, TRIM_STROBE 9 and WIDTH 12, and prints the figures below.

===============  ========  ==============================================
Figure           Expected  Meaning
===============  ========  ==============================================
cal_cycles       49        rising CLK edges from reset release to CAL_DONE
trim_one         21        final TRIM_ONE
trim_strobe      9         final TRIM_STROBE
width            12        final WIDTH
cal_currents_on  0         CAL_HALF and CAL_ONE at the end
===============  ========  ==============================================

Logic bench
-----------

``make logic-bench`` builds the bench with Verilator and runs it. The bench places ``cal_fsm`` in a model of the analog (``tb/analog_model.sv``) and prints a PASS or FAIL line for each case, then ``failures = N``. The model works in unit currents. The main input carries 0.8 u, plus 0.525 u with CAL_HALF and 1.0 u with CAL_ONE, against 0.5 u or 1.5 u plus 0.05 u a code step, offset in each case so that the threshold is exact at a chosen crossing code. The DAC and calibration sources settle in 2 ns. A slow comparator switches 0.25 ns + 0.225 u.ns / residue after its residue changes, and a fast one after 0.25 ns. The width replica delays both edges of WIDTH_START by base / (1 + slope x WIDTH).

A case expects the code nearest each crossing (clamped to 0 and 31), the width code given above and CAL_DONE on the 49th edge. The slow comparator needs more than the 18 ns left after DAC settling below a residue of 0.26 step, so with it a crossing within 0.26 step of a midpoint may end at either neighbouring code. The threshold error then reaches 0.76 step (0.038 u) instead of 0.5 step.

==================  ==================================================================
Case                Check
==================  ==================================================================
reset_values        outputs while RST_N is low
sequence            CAL_HALF on at edge 3, CAL_ONE at 25, both off at 47, CAL_DONE at 49, five one-cycle WIDTH_START pulses
hold                codes and CAL_DONE hold for 100 cycles while photons toggle both comparators
centring_a, _b      crossings 16.3 and 16.7 with the fast comparator give 16 and 17, in both orders
centring_slow       the same crossings with the slow comparator
slow_a to slow_d    slow comparator, crossings 19.9, 12.1, 21.05, 8.95, 3.0, 27.85, 24.2 and 5.8
end_codes_a, _b     crossings of -2 and 33.5 give codes 0 and 31
width_*             replica 21.4, 11.7, 29, 40 and 8 ns at code 0 with slopes of 0.03 to 0.08
reset_*             RST_N pulsed for 4 ns during each search and after CAL_DONE, and for 1 ns, then a full calibration
==================  ==================================================================

``tests/test_logic.py`` runs the bench on the design and on copies with the ONE decision or the width decision inverted, which must fail. The planted fault ``tests/faults/cal_fsm_strobe_sense.patch`` turns the STROBE decision over, and the row ``logic_bench`` must fail on it.

Reset test
----------

``make logic-reset`` compiles ``cal_fsm`` with ``tb/cal_fsm_reset_tb.sv`` in Icarus Verilog (``-g2012``) under ``build/logic_reset`` and runs it. The testbench holds RST_N low for four cycles with DEC_ONE, DEC_STROBE and WIDTH_DONE low, releases it between two edges and runs 100 more cycles. After the release the three inputs follow a pseudo-random pattern, so both threshold searches and the width search run to CAL_DONE. Every output bit is sampled at each falling CLK edge and whenever an output changes, from just after the first rising edge in reset to the end. The test prints each bit that is x or z when it is first seen, the codes every 20 cycles and the cycle of CAL_DONE. Its last line is ``unknown_outputs = N``, the number of the 22 output bits that were unknown at least once.

Note that RST_N is low from time zero, so the simulator sees no falling edge on it, and the registers are cleared at the first rising CLK edge. The outputs are unknown before that edge, which is why the test starts there.

The ``logic`` bench of ``signoff/coincidence.toml`` runs ``make -s logic-bench logic-reset``, so signoff reads the figure as ``logic.unknown_outputs``. The row ``logic_reset`` allows no unknown output bit.

OpenROAD flow
-------------

``make flow`` runs ``flow/run.py``, which takes ``cal_fsm`` through the stock OpenROAD-flow-scripts flow in ``$FLOW_HOME`` on the sky130hd platform, from synthesis to the routed final database (``6_final.odb``). The design configuration is ``flow/config.mk`` and the constraints are in ``flow/cal_fsm.sdc``. The script needs FLOW_HOME and PDK_ROOT, empties ``build/flow`` and works there.

===============  ===============================================================
Setting          Value
===============  ===============================================================
Clock            CLK, 10 ns (100 MHz), 0.1 ns uncertainty
Derate           ``set_timing_derate -early 0.95 -late 1.05`` on every delay
Inputs           RST_N, DEC_ONE, DEC_STROBE and WIDTH_DONE, 2 ns input delay, driven by sky130_fd_sc_hd__buf_2
Outputs          2 ns output delay, 5 fF load
Slow corner      ``sky130_fd_sc_hd__ss_n40C_1v60.lib``, maximum RC
Fast corner      ``sky130_fd_sc_hd__ff_n40C_1v95.lib``, minimum RC
Repair           CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.1 ns
Run              NUM_CORES = 1, OR_SEED = 1
===============  ===============================================================

The Liberty files lie in ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. The kit has no Liberty at 1.62 V or 1.98 V, so the nearest supplies are used. At 1.60 V the cells are slower at -40 C than at 100 C, and at 1.95 V they are faster at -40 C, so each file is the more extreme of its pair. The RC rules are ``rules.openrcx.sky130A.max.calibre`` and ``rules.openrcx.sky130A.min.calibre`` in ``$PDK_ROOT/sky130A/libs.tech/openlane``.

Pin access takes over a minute on one core. ``flow/pin_access.tcl`` runs a first pass with one access point a pin before global routing, which shortens the flow's own pass, and detailed routing reuses the result (``-no_pin_access``).

After the flow the script opens the final database in OpenROAD once for the checks and once for each corner. The checks session runs ``drt::check_drc`` and ``check_antennas``. Each timing session loads that corner's Liberty alone, reads ``flow/cal_fsm.sdc`` with its derate, propagates the clock, extracts parasitics with the corner's RC rules and writes the five worst setup and hold paths of each path group to ``build/flow/timing/CORNER/setup.rpt`` and ``hold.rpt``. The groups include the recovery and removal checks of the reset. The script prints its progress and ends with these figures.

=======================  ==============================================================
Figure                   Meaning
=======================  ==============================================================
violations               routing DRC violations plus nets with antenna violations
setup_slack_slow_ns      worst setup or recovery slack at the slow corner
hold_slack_slow_ns       worst hold or removal slack at the slow corner
setup_slack_fast_ns      worst setup or recovery slack at the fast corner
hold_slack_fast_ns       worst hold or removal slack at the fast corner
=======================  ==============================================================

The script exits non-zero if a step fails, and prints no figure whose report is missing or cannot be read. ``tests/test_flow.py`` tests the report readers. The ``flow`` bench of ``signoff/coincidence.toml`` runs ``make -s flow``, and the rows ``flow_violations``, ``flow_setup_slow``, ``flow_hold_slow``, ``flow_setup_fast`` and ``flow_hold_fast`` judge the figures.

Results
-------

The figures below come from the RTL, with Verilator 5.046 and ngspice 45 (``signoff sim`` at tt, slow and fast, which give the same values because the stand-in does not depend on the corner), Icarus Verilog 13 and OpenROAD 26Q2.

==================================  ===========================================
Run                                 Result
==================================  ===========================================
``make logic-bench``                21 cases pass, ``failures = 0``
``cosim_check``, tt, slow and fast  cal_cycles 49, trim_one 21, trim_strobe 9, width 12, cal_currents_on 0
``make logic-reset``                ``unknown_outputs = 0``, CAL_DONE at cycle 49
``signoff sim``, flow bench         0 violations, setup slack 5.5100 ns (slow) and 7.2136 ns (fast), hold slack 0.5975 ns (slow) and 0.1083 ns (fast)
==================================  ===========================================

With the slow comparator, crossing 16.7 ends at 16 (threshold 0.7 step low) because its last trial has a residue of 0.2 step. The fast comparator gives 17.

The flow figures come from ``signoff sim signoff/coincidence.toml flow --corner tt``, which took 2 min 38 s of wall time and 2 min 38 s of CPU time on one core. The worst setup path at the slow corner ends at the output TRIM_ONE[4], and the worst hold path at the fast corner runs from reset_sync[0] to reset_sync[1]. The same command on the logic bench, built from scratch, took 44 s of wall time and 42 s of CPU time, of which the reset test takes well under a second.

With the planted STROBE fault applied to a copy of the project, ``signoff sim signoff/coincidence.toml logic --corner tt`` printed ``failures = 17``. TRIM_STROBE ended at 0 or 31 in every calibration, and the row ``logic_bench`` was missed.
