Design notes
============

Each design failure met while building the row is listed here with its cause and fix. Figures
are from schematic simulations with ``signoff sim`` unless a note says otherwise.

TIA
---

Low gain from IN to the gate of M1
   With the common-gate device XM2 at L = 0.15 um, its output resistance loaded node G. The
   gain from IN to G was about 9 and Z_in(0) was 345 Ohm. XM2 was lengthened to 0.35 um.

Source follower gain of 0.55
   The PMOS follower had its well at VDD, and its current source was in triode. The follower
   now sits in its own well tied to OUT, is wider, and runs at 50 uA. This also removed the
   negative V_DS - V_DSAT of the current source at slow (-7 mV) and fast (-58 mV).

Input stage in triode at slow
   At slow, XM1 needed 1.04 V of V_SG, which left XM2 75 mV of V_DS. Z_in(0) rose to 2.3 kOhm
   and the STROBE decision of the core failed. XM1 was widened to W = 5 um, its floor current
   (XM5) lowered to 90 uA and XR2 shortened.

Margin at 3.8 u
   After XM1 was widened, the main TIA at 3.8 u kept only 54.7 deg at fast. XR1 was cut from
   30 to 22 kOhm, which gives 61.4 deg.

Loop break point
   The drain of XM1 and the source of XM2 both sit on IN inside the block, so a double
   injection at the IN port measures no loop gain. A 0.5 kOhm resistor (XR3) between them is
   the test point, and the stability bench solves for its conductance from both injections.

Comparator
----------

Offset against the second stage
   With a semi-latch ratio of 0.6 the first stage had too little gain against the mismatch of
   the second stage. The systematic offset was -0.061 u at slow, so a residue of -0.05 u
   never switched. A ratio of 0.8 gives -0.030 u and 3.5 ns at one step of overdrive.

Comparator output swing at slow and fast
   The block run ``benches/blocks/comparator.sp`` drives the comparator with the TIA's real
   output levels at +-0.5 u about a threshold. DEC swings from 0 to 1.62 V at slow and from
   0 to 1.98 V at fast, rail to rail, through the second stage and inverters. The input pair
   keeps 78 mV or more of V_DS - V_DSAT at slow, and the tail, diode loads and second stage
   0.32 V or more. The latch and second-stage devices on the decided side are in triode, as
   expected once DEC has switched.

Calibration logic
-----------------

Crossing at 16.7 steps with the slow comparator model
   With the comparator delay model of the plan (0.25 ns + 0.225 u.ns / residue) a threshold
   exact at 16.7 steps ends at code 16, not 17. The last trial has a residue of 0.2 step
   (0.01 u), which the model resolves in 22.75 ns, more than the 18 ns left of a two-cycle
   trial after the DAC settles. A crossing within about 0.26 step of the midpoint between two
   codes can end at either code, so the worst residue is 0.76 step (0.038 u) instead of
   0.5 step. This stays well inside the 0.2 u threshold row. Three cycles a trial would
   resolve it (CAL_DONE at 59 cycles) but is not taken, because the calibration logic keeps
   two cycles a trial. The logic bench keeps the case as a listed miss.

Tools
-----

``vlnggen`` and SystemVerilog sources
   ``vlnggen`` names its library after a source ending in ``.v`` only, and exits 0 when
   Verilator fails. The make target renames the library and checks that it exists.

d_cosim delay
   d_cosim has a ``delay`` parameter of its own, 1 ns by default, besides the bridges. The row
   sets it to 0.1 ns.

Simulation time of the whole row
   The first whole-row run took about 25 minutes for 2.2 us. XSPICE cut the truncation
   tolerance to 1 for the A devices, and a print step of 0.05 ns capped every time step at
   50 ps. The row benches now set ``xtrtol=7``, because their only A devices are logic
   bridges and d_cosim, and cap the step at 0.25 ns (see the monostable note below). The
   threshold bench leaves out the pixel monostables, which never fire there, and keeps their
   unit sources as the load of SUM.

Bias and current sources
------------------------

Start-up device never released
   The start-up pull-up beat the sense device, so the start-up path kept drawing about 2.5 uA
   from the mirror gate and the unit read 25 % high at fast. The sense device is now an lvt
   W = 2 and the pull-up a pfet_01v8 W = 0.42 L = 10.

Delay spread over corners too wide for the trim
   With a pfet_01v8 output inverter in the delay cell the trip point fell at slow, and the
   delay spread over corners was 2.0 times. An lvt output inverter flattened the cell, and a
   V_GS over R reference (spread about 1.1 times) replaced the beta multiplier.

WIDTH steps uneven
   Series switches of W = 1 L = 0.35 starved the MSB of the VBD DAC, so the step from code 15
   to 16 was 0.7 %. The switches now widen with the bit. Binary widths of one device did not
   track either, because a narrow PMOS carries more current per um, so every bit is now made
   of separate unit devices.

Mirror gate too slow
   With L = 3 mirrors the reference gate carried about 13 pF (a 130 ns time constant) and
   recovered slowly from switching kicks. L = 1 cut it to about 1.6 pF.

Ringing in the source bench
   The trapezoidal method rang in the currents through the bench's ideal sources, so
   ``benches/blocks/sources.sp`` uses ``method=gear``.

Pixel and output pulses
-----------------------

Output monostable missed triggers at large time steps
   With the time step capped at 1 ns the ONE monostable missed two of seven triggers in the
   function sequence at tt: the arm latch fell in the same step as TRIG rose while Q stayed
   low. With a cap of 0.25 ns or less every trigger fired. The arm latch was cleared by Q, so
   a short rise on Q could clear it without setting the pulse latch. The arm latch is now
   cleared by the delay output DOUT (or EN low), so SETN stays low from the TRIG edge until
   the pulse ends. Every trigger then fires at caps of 1 ns, 0.25 ns and 0.02 ns, at tt, slow
   and fast. Note that a TRIG already high when EN rises no longer fires, so a DEC_ONE high
   at the rise of CAL_DONE gives no ONE pulse.

Twelve aligned pulses were 18 % short
   When twelve pixels fire together, the drain of every delay cell's starving device jumps
   from 0 to about 1.7 V, and its gate-drain capacitance lifts the shared VBD from 1.18 V to
   1.29 V at tt. The twelve pulses lasted 1.84 ns against 2.24 ns for a lone pulse, and three
   aligned pulses 2.10 ns. The function bench prints every pixel pulse (``pulse_ns``), which
   showed it. The delay cell now steers its starving current between the timing node and a
   dummy branch to VDD (XN4, driven by a local inverter), so the starving device stays
   saturated with a still drain. Twelve aligned pulses are then within 0.16 % of a lone pulse
   at every corner (0.02 ns step) and VBD moves by less than 1.1 mV. The cost is a static
   starving current: 246 uA for the 18 cells at code 16 at tt.

Pixel pulses 5 % short at slow (open)
   The width search compares the replica of four delay cells with one clock period, but the
   WIDTH_START and WIDTH_DONE paths add the logic-boundary buffers and bridges to the replica.
   The lock therefore lands about 0.5 ns short of 10 ns, and the pixel pulses are 2.32 to
   2.39 ns at slow against 2.375 ns (tt 2.42 to 2.49 ns, fast 2.39 to 2.47 ns). The window
   and latency rows still hold at every corner. A fix must take the interface delay out of
   the comparison, for example by launching and sampling the replica through matched cells.

Delay range after the steering change
   Without the kick the delay was 17 % longer, and the WIDTH range per corner shrank to about
   2.0 against a reference spread of about 13 %, so code 31 at slow reached only 8.44 ns. The
   timing capacitor was cut from 30 fF to about 17 fF, the output inverter's trip point was
   lowered, the VBD DAC unit widened by 5 %, and the starving device and the VBD diodes went
   from W = 1 to W = 2 at L = 3 to restore 160 mV of headroom at code 31 at fast.
