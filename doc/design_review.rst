Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
specification and the plan. Each finding below was shown by a worked case. The table gives the
fix taken and the test or run that covers it. The status column says what that test shows in the
current design. Figures up to R23 are from the schematic, and from R24 on they say whether they
come from the schematic or the extracted core.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Replica TIAs with only their own 0.15 pF input load cross over 5 to 7 times higher than
       the main TIA and keep 30 to 34 deg of margin. The main TIA also loses margin at three
       photons (3.8 u).
     - serious
     - Each replica input in ``core`` carries a MIM capacitor and dummy switch drains equal to
       the main input's load. Margin is held at each TIA's lowest and highest current.
     - ``stability`` bench, every corner: main at 0.8 u and 3.8 u, replicas at codes 0 and 31.
   * - R2
     - The semi-latch's conducting side sits one load V\ :sub:`GS` from its rail, so DEC never
       crosses the inverter threshold at one corner or the other.
     - serious
     - A second stage mirrors the semi-latch load against a current sink and drives the
       inverters, so DEC swings rail to rail.
     - ``benches/blocks/comparator.sp`` at slow and fast with the TIA output levels at
       +-0.5 u, recorded in the design notes; ``function`` row.
   * - R3
     - The pulse width of a current-starved delay follows the self-biased reference (1.2 to
       4.9 ns over corners), so the window falls under 1.5 ns at fast.
     - serious
     - VBD is locked to CLK by a 5-bit WIDTH search against a replica of four delay cells
       (10 ns).
     - ``function`` prints ``pulse_ns`` for every pixel pulse; ``window`` row at every corner.
   * - R4
     - The binary search keeps the largest code whose reference lies below the calibration
       current, so every trimmed threshold sits 0 to 1 step low.
     - moderate
     - Calibration currents carry half a step more (0.525 u and 1.525 u).
     - ``logic`` bench: DEC crossings at 16.3 and 16.7 steps give codes 16 and 17; threshold
       rows.
   * - R5
     - With one cycle a trial the comparator at one or two steps of residue is slower than the
       trial, and the synchroniser samples the previous trial's DEC.
     - serious
     - Two cycles a trial (CAL_DONE at 49 cycles), 0.1 ns bridges, DAC settling in 2 ns.
     - ``logic`` bench with a comparator delay of 0.25 ns + 0.225 u.ns / residue; threshold
       rows at slow.
   * - R6
     - A start-up bench that loads ``bias_gen`` with one unit source passes a start-up circuit
       that lets go early on the real load.
     - moderate
     - The start-up bench runs the whole ``cdc`` with every bias load.
     - ``startup`` bench: 100 ns and 100 us ramps, unit current and the three TIA outputs.
   * - R7
     - Noise integrated to 3 GHz is dominated by noise above the TIA's band.
     - moderate
     - The output noise is integrated over the band and divided by the midband
       transimpedance; 0.06 u of noise is carried in the silicon threshold budget.
     - ``noise`` bench; the integration is tested on a lone resistor against 4kT/R.
   * - R8
     - Thresholds read from one slow ramp need 10 us runs, about 28 minutes of CI.
     - moderate
     - Each threshold is the mean of an up and a down ramp at 0.005 u/ns.
     - ``threshold`` bench; CI prints each bench's wall time.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - All twelve pixels can fire together (12.8 u at the main input), beyond the three photons
       that stability and function covered, so the positive loop could reach unity gain and
       hold DEC high.
     - serious
     - The main TIA is specified up to 12.8 u, with the positive loop gain below unity there
       and a recovery time.
     - ``stability`` prints the margin and the positive loop gain at 12.8 u; ``function`` has
       twelve aligned photons followed 30 ns later by a lone one.
   * - S2
     - With no minimum reset time, calibration can run while the reference is still settling,
       so WIDTH locks to a wrong current.
     - serious
     - RST_N may be released 1 us after the supply has reached its final level at the
       earliest, and ``bias_gen`` must settle within that time at every corner. The supply
       counts from its final level, not from 1.62 V, because the reference and the delay cells
       follow the supply while it still rises (0.3 % and 1.1 % per 18 mV at tt), so a width
       locked during the ramp would drift.
     - ``startup`` prints the settling time after both ramps (own row ``startup_settle``);
       ``function`` releases reset exactly 1 us after its 100 ns ramp ends.

Findings of the review of the first build
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R9
     - No wire load sat inside ``tia`` or ``comparator``, so the window and latency of the
       schematic would shrink and grow on extraction.
     - serious
     - Estimated wire loads (XCw) inside the TIA while it is a schematic, then the drawn core
       with its extracted wiring in its place. The schematic now has the drawn fingers; the
       extracted core still missed the row at slow in three attempts (best: window 1.5 ns,
       latency 2.66 ns; at slow and 85 C 1.4 and 2.87 ns; design notes), so the row still holds
       the schematic. The comparator has no wire loads of its own yet: with the extracted ones it
       misses the row as the extracted core does.
     - ``window``, ``latency``, ``window_hot`` and ``latency_hot`` rows on the schematic
       (``make schematic-margins`` runs the same without rows); on the extracted core once it
       holds them (open).
   * - R10
     - Pixel pulse widths under mismatch were never simulated; the pixel-to-replica ratio had a
       sigma of 1.5 %.
     - serious
     - The delay cell's trip pair is sized for matching; the window bench prints every pulse
       width, and own rows hold pulse width and window over fixed-seed samples at slow.
     - ``make pulse-spread``; rows ``pulse_width_mismatch`` and ``window_mismatch``.
   * - R11
     - Slow is not the slowest corner for the STROBE path: at ss, 1.62 V and 85 C the latency
       is 0.2 ns longer than at -20 C.
     - serious
     - Window and latency are held at slow and 85 C as well.
     - rows ``window_hot`` and ``latency_hot``.
   * - R12
     - The main TIA kept 54.8 deg at 3.8 u at ff, 1.98 V, -20 C with high R and C, and less at
       12.8 u, with a positive loop gain of 0.73.
     - serious
     - The TIA was resized (more current in XM2, 0.5 pF of C1, a degenerated positive loop).
     - ``signoff/crossed.toml``: stability, tia and core benches at eight crossed corners.
   * - R13
     - Headroom at crossed corners: XM2, XMPF, the comparator pair and XMPY were near or in
       triode.
     - moderate
     - XMPY replaced by a resistor, the follower and XMP2 biases at lower current density, XM2
       with more V_DS. The comparator pair is not resized for headroom: its conducting device
       enters triode by up to 12 mV at sf_cold after a decision, and XM2 of the TIA by 37 mV at
       3.8 u at slow_low_rc since the schematic took the drawn fingers.
     - ``make operating-points`` (``tia_headroom`` bench at eleven corners, record in
       ``doc/records/operating_points.txt``); table in the design notes.
   * - R14
     - CI took 45 to 55 minutes on 8 cores and 304 CPU-minutes of benches.
     - serious
     - Clock only while the logic works, shorter window slots and fewer coarse skews, start-up
       ramps in separate runs, looser absolute tolerances, the KLU solver, a 2 ns step cap in the
       threshold bench, a 20 ps step cap for the core block bench, a step pacer in place of the
       0.05 ns cap in the function and window benches, and the three configurations and the
       tests side by side in ``.ci/run``.
     - the CI log: wall time, each bench's run time against its share, and the CPU time of the
       signoff runs.
   * - R15
     - The width lock compared the replica plus the logic-boundary delays with one period, so
       pulses came out 2.32 ns at slow.
     - moderate
     - WIDTH_SAMPLE leaves the logic one period after WIDTH_START through an equal path and
       clocks a flip-flop beside the replica; a kit buffer offsets the launch by half a step.
     - ``logic`` bench case ``sequence``; rows ``pulse_width`` and ``pulse_width_window``.
   * - R16
     - The threshold bench divided by a thirteenth unit source with its own mismatch draw.
     - minor
     - The unit is the mean current of the twelve pixel sources, switched on after the ramps.
     - ``threshold`` rows; ``tests/test_threshold_post.py``.
   * - R17
     - ``make row`` printed nothing for minutes, no codes and no event list on failure, and
       design notes quoted benches that no configuration ran.
     - moderate
     - Progress from the co-simulated logic's cycle count, the codes and every event with its
       skew and expected decision, a verdict line, ``make row-plot``, and every quoted bench
       listed in a configuration.
     - ``make row`` on a fresh clone.
   * - R18
     - Trapezoidal steps capped at 0.25 ns read pixel pulses up to 0.055 ns off.
     - serious
     - Gear steps, held near 40 ps by a step pacer while the row times anything and capped at
       1 ns elsewhere in the function and window benches; truncation control alone scattered
       identical pixels by 0.12 ns.
     - ``make convergence`` (window bench at tt as CI runs it and with every step cut
       five-fold, record in ``doc/records/convergence.txt``): latencies moved by at most
       0.006 ns, but the width lock took the next code, so pulses moved by 0.04 to 0.06 ns and
       the window from 2.1 to 2.0 ns; the aim of 0.01 ns is not shown yet.

Findings of the review of the plan for corners and the drawn core
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R19
     - The plan's window and threshold runs alone would take over 250 CPU-minutes.
     - serious
     - The window bench also prints the pulse widths; slots of the skew plus 8 ns; start-up
       ramps in separate runs; the hot end as ``at = {temp = 85}`` only.
     - the CI log.
   * - R20
     - The schematic targets need the block budgets (comparator 0.45 ns, TIA 0.2 ns, overlap
       0.58 ns at slow and 85 C).
     - serious
     - Faster TIA and comparator with wire loads; the lock centred on half a step.
     - ``tia`` and ``comparator`` benches at slow and 85 C; ``overlap_ns`` from the window
       bench; ``make schematic-margins``.
   * - R21
     - Own rows of 1.8 ns and 2.1 ns would fail by design once extracted.
     - serious
     - Own rows carry the specification's limits; the schematic margins are a make target.
     - ``make schematic-margins``.
   * - R22
     - Inner-net probes of nested cores and resistor names do not survive extraction.
     - serious
     - The stability bench instantiates its cores at the top level; the noise bench finds poly
       resistors by their ``.rbody`` name pattern.
     - ``tests/test_noise.py``; the stability and noise benches run on the extracted core in
       CI (main TIA 76.2 deg, noise 0.31 uA at tt), the noise bench once the shorted dummy
       resistor stripes left the merged extraction, as they make no noise.
   * - R23
     - Once the core is drawn, benches that instantiate ``tia`` or ``comparator`` stop.
     - serious
     - Those benches hold the core with its other parts idle (``tia``, ``comparator``,
       ``stability``, ``core``, ``offset``, ``tia_headroom``).
     - ``tia``, ``comparator``, ``core`` and ``offset`` benches run on the extracted core;
       ``tia`` holds the ``tia_recovery`` row in CI (R24).

Findings of the review of the drawn core and of the plan for its redrawing
--------------------------------------------------------------------------

Figures of the failing cases are those of the review. Where a fix is not built yet, the row says
so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R24
     - Every configuration simulated ``tia`` and ``comparator`` as schematics, so CI printed the
       window and latency rows met although the specification holds them on the extracted core.
     - serious
     - ``core`` is a listed cell with its layout in every configuration that holds it, and
       ``tia`` and ``comparator`` left the cell lists. The estimated wire loads left ``tia``.
       The rows that the extracted core misses stand in ``signoff/pending``.
     - ``window`` and ``latency`` rows at every corner, and every other bench that holds the
       core, in CI.
   * - R25
     - The placer and router take the main G to 28 to 30 fF and the comparator inputs to 10 to
       12 fF, and the core covers 9,470 um2 against 4,000 um2.
     - serious
     - Not built yet: a layout drawn by hand within a wire budget for each timing net.
     - ``core_area`` in ``signoff/core.toml`` (pending); ``window`` and ``latency``.
   * - R26
     - The comparator takes 0.69 ns at 0.5 u and the output monostable 0.51 ns at slow on the
       schematic, which leaves no room for wiring.
     - serious
     - A first stage with a weaker cross-coupled pair and a smaller second stage, and an
       output monostable whose pulse starts on the set edge (design notes).
     - ``core`` bench: 1.46 ns from the current edge of an aligned pair to DEC_STROBE at slow
       and 85 C on the schematic with wire budgets; ``output_pulse`` bench: 0.20 ns from DEC to
       PULSE there; ``latency`` rows.
   * - R27
     - The untrimmed thresholds spread as wide as the trim range (standard deviation 0.33 to
       0.36 u over 20 samples).
     - serious
     - Less bias current through IN (XMP2 135 uA against 180 uA) and longer devices in it and
       its references.
     - ``make offset-spread`` (extracted core, ``doc/records/offset_spread.txt``); ``threshold``
       rows.
   * - R28
     - XM2 keeps 26 mV of V_DS - V_DSAT at slow at 3.8 u and enters triode at two crossings,
       and the comparator's input device at one.
     - moderate
     - A wider XM4 diode lowers Y and the input for XM2, and a stronger diode load keeps the
       comparator pair saturated.
     - ``make operating-points`` of 2026-12-21: XM2 73 mV at slow at 3.8 u and 9 mV at
       slow_low_rc, the comparator pair 118 mV at slow and 19 mV at sf_cold.
   * - R29
     - CI took 33 minutes and 224 bench-minutes against 30 and 200, before the extracted core,
       the model and the flow.
     - serious
     - The extracted core's parallel fingers are merged into multiplied devices before
       simulation, which halves the run time of every bench that holds the core at equal
       figures, the clock runs only around calibration, and the step pacer leaves WIDTH_SAMPLE
       once the replica has reset (design notes, CI time).
     - the bench table of the CI log: 169.3 bench-minutes and 24 minutes on 8 cores in the
       clean-clone run of 0c0edef.
   * - R30
     - Of the window bench's skews the aligned pair gave the longest latency (2.70 ns at slow
       extracted), and the latency budget counted the small step. Nearer the window's edge the
       latency rises further, without bound at the edge itself.
     - serious
     - The window bench already holds aligned pairs, and the ``core`` bench times the second
       current edge of an aligned pair to DEC.
     - ``latency`` rows; ``core`` bench.
   * - R31
     - The width lock takes code 2 of 0 to 31 at fs, 1.62 V, 85 C with low R and C, and no
       configuration runs the lock at a crossing.
     - moderate
     - A lower VBD base current and wider steps centre the range on the lock over the corners
       and crossings; the ``width_lock`` bench runs the search through the logic.
     - ``make width-lock`` of 2026-12-21: codes 5 to 27 at 13 corners and crossings, pixel
       pulses 2.475 to 2.566 ns.
   * - R32
     - An untrimmed spread of 0.2 u cannot be reached by area alone without loading G, and the
       STROBE threshold's mean sits about +0.3 u off centre.
     - serious
     - Area in XMB3, XMB4 and XM5 by length rather than on G, and less current in XMP2; no
       degeneration.
     - ``make offset-spread``.
   * - R33
     - The comparator budget of 0.45 ns cannot hold at the TIA's real time constant.
     - serious
     - One budget from the second current edge of an aligned pair to DEC, 1.65 ns at slow and
       85 C extracted; current moved from the TIAs' XMP2 to the comparator tails.
     - ``core`` bench; ``latency`` rows; ``supply_ma`` of the function bench at tt.
   * - R34
     - The suggested cuts reach about 210 bench-minutes, not 170, and two runs of the same
       benches read 183 and 214 minutes.
     - serious
     - Re-baselined on the extracted core; the finger merge cuts what every run of the core
       repeats. The bound is 185 bench-minutes before the model and the flow.
     - the bench table of the CI log.
   * - R35
     - A cut cannot be shown harmless by the window figure, which moves in 0.1 ns steps.
     - moderate
     - The merge is compared on continuous figures: delays, time constants, margins and
       thresholds at slow agree to the printed digit with and without it.
     - the comparison in the design notes.
   * - R36
     - ``tia_headroom`` reads devices by instance name, which extraction renumbers.
     - serious
     - It stays a schematic bench, run by ``make operating-points`` with ``--schematic``; no
       row uses it.
     - ``make operating-points``.
   * - R37
     - The latency parts of the budget table add to 1.2 ns, not 1.4 ns, and main G at 10 fF
       leaves no room.
     - moderate
     - Latency budgeted as in R33, and main G at 14 fF in the schematic's wire budgets.
     - ``make wire-table`` (``doc/records/wire_budget.txt``).
   * - R38
     - The trimmed thresholds sit high (means near +0.03 u and +0.07 u), beyond the residue of
       the search.
     - moderate
     - The threshold bench read its unit with all twelve sources on at 12.8 u, where each
       sinks several per cent less; each source is now read alone.
     - ``threshold`` rows.

Findings of the review of the plan for the model, the flow and the datasheet
----------------------------------------------------------------------------

The plan for the Verilog-A model, its bench and Poisson target, the reset test, the OpenROAD
flow, the last two planted faults and the datasheet was read by one reviewer before design work,
against the limits, the circuits, the benches and signoff's documentation. The reviewer ran the
tia bench at three corners, one linearity deck on the extracted core and one on the schematic
core with the planted resistor slip at tt, a Monte Carlo of the window estimator in Python, a
timed OpenVAF prototype of the model and small Icarus cases. The figures below are the
reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R39
     - A model with one linear transimpedance misses the transistors by 5 to 12 %. Settled
       OUT_MAIN at tt (extracted core) falls by 70.1, 61.5 and 55.2 mV for the first, second and
       third unit, so the best single slope still misses by 5.3 % at 1 u and 3 u.
     - serious
     - The model's static transfer is fitted through the settled levels at 0 to 5 u above the
       pedestal, and the 2.5 ns pulses that the figure compares then test its dynamics.
     - ``model`` bench at tt, slow and fast; the fit's tests on a curved transfer with a known
       answer.
   * - R40
     - A transimpedance row of 3 to 8 kOhm read as the fitted slope over a nominal 20 uA fails
       the healthy design at slow (about 2.74 kOhm), and the unit current itself moves from 19.1
       to 23.2 uA over the corners.
     - serious
     - ``model.transimpedance_kohm`` is the 1 u chord divided by the unit current measured in
       the same run (about 3.2 to 3.3 kOhm). The planted resistor slip names that row alone.
     - ``model_transimpedance_kohm`` row at three corners, and its planted fault.
   * - R41
     - A statistical window at one rate cannot be both unbiased and cheap. The estimator reads
       -1.5 % at 0.25 MHz and -13.3 % at 4 MHz on an ideal row, and 1,000 STROBE events need
       23,000 pixel pulses at 2 MHz, about 190 CPU-seconds of the model.
     - serious
     - The bench scores the model at 4 MHz against the same estimator applied to an event-level
       replay of the same trigger times at the swept window, so the pile-up bias cancels.
     - the replay's tests on synthetic streams at 0.25 and 4 MHz; ``model_window``.
   * - R42
     - The CI budget left out the planted fault's reruns of the model bench at three corners and
       its ``make extracted``, about 13.5 minutes, which takes the total to about 198 of 200
       bench-minutes, and ``tools/bench_times.py`` had no share for the new benches.
     - moderate
     - The model bench holds its transistor work to a few transients a corner. The new benches
       get their shares in ``tools/bench_times.py`` and the total is 200. Not met: the
       clean-clone ``.ci/run`` of c02b407 took 224.4 CPU-minutes and 37 minutes
       (``signoff/pending``: ci_budget).
     - the CPU total and bench table that ``.ci/run`` prints.
   * - R43
     - A window swept at trim code 16 is not the calibrated window: at slow the STROBE code sits
       near 10, so an aligned pair overdrives STROBE by 0.2 u instead of 0.5 u.
     - moderate
     - The bench finds the codes that the search would reach from its staircase run, and fits
       the references and sweeps the window at those codes.
     - the codes printed by the ``model`` bench against those of the ``function`` bench.
   * - R44
     - In Icarus 13, ``$isunknown`` of a concatenation of buses reports an unknown where there is
       none, so a reset test written that way counts every cycle of the clean RTL.
     - moderate
     - The reset test counts bit by bit with ``===``, and its count is shown to catch a register
       left out of reset.
     - ``logic_reset`` row and its planted case.
   * - R45
     - Two time constants and a damping over-fit a response that has two parameters, and two
       real poles give no overshoot where the transistors show 0.8 to 2.5 %.
     - minor
     - The dynamics are fitted as omega0 and zeta alone.
     - the fit's tests on second-order steps with zeta 0.7 and 1.2.
   * - R46
     - ``make poisson`` as planned would save about 98 million points at 0.25 MHz and run out of
       memory.
     - minor
     - Only the decisions are kept, each rate runs in seeded segments, and the window is scored
       with the trigger counts delivered.
     - ``doc/records/poisson.txt``, which gives the run's time and peak memory.
