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
CAL_HALF                out        switches on the 0.525 u calibration sink
CAL_ONE                 out        switches on the further 1.0 u calibration sink
CAL_DONE                out        calibration finished, enables the pixels and output monostables
======================  =========  ==========================================================

While RST_N is low the outputs hold these values: TRIM_ONE, TRIM_STROBE and WIDTH at 16, and WIDTH_START, CAL_HALF, CAL_ONE and CAL_DONE low.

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

The width search starts from WIDTH = 16, which has held VBD since reset. Each trial sets its bit, lets VBD settle for two cycles, raises WIDTH_START for one cycle and samples WIDTH_DONE at the edge that lowers it. WIDTH_DONE high at that edge means the four delay cells took less than one period, so the bit is cleared. The decision leaves the synchroniser two cycles later, and the chain gets one more cycle to clear before the next trial. A trial takes six cycles and the search ends at the 32nd edge. It keeps the largest code whose replica delay is still at least 10 ns.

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
1 to 5      out_vec[18:14]  TRIM_ONE[4:0]
6 to 10     out_vec[13:9]   TRIM_STROBE[4:0]
11 to 15    out_vec[8:4]    WIDTH[4:0]
16          out_vec[3]      WIDTH_START
17          out_vec[2]      CAL_HALF
18          out_vec[1]      CAL_ONE
19          out_vec[0]      CAL_DONE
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

``tests/test_logic.py`` runs the bench on the design and on copies with the ONE decision or the width decision inverted, which must fail.

Results
-------

The figures below come from the RTL, with Verilator 5.046 and ngspice 45 (``signoff sim`` at tt, slow and fast, which give the same values because the stand-in does not depend on the corner).

==================================  ===========================================
Run                                 Result
==================================  ===========================================
``make logic-bench``                21 cases pass, ``failures = 0``
``cosim_check``, tt, slow and fast  cal_cycles 49, trim_one 21, trim_strobe 9, width 12, cal_currents_on 0
==================================  ===========================================

With the slow comparator, crossing 16.7 ends at 16 (threshold 0.7 step low) because its last trial has a residue of 0.2 step. The fast comparator gives 17.

The reset test in Icarus and the OpenROAD flow have not been run yet.
