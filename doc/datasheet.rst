Coincidence front end datasheet
===============================

The coincidence front end serves one row of twelve SPAD pixels on SKY130. It tells you, for every
photon event, whether one photon or two or more photons arrived within about 2.5 ns. Each triggered
pixel sinks one unit current (20 uA) from the summing node SUM for 2.5 ns. A double-feedback
transimpedance amplifier holds SUM at a virtual ground and turns the summed current into a
voltage, and two comparators hold that voltage against replica amplifiers biased at 0.5 and 1.5
unit currents. ONE pulses for one or more photons and STROBE for two or more. After every reset
the calibration logic trims both thresholds, locks the pulse width to the clock and then raises
CAL_DONE.

You instantiate the subcircuit ``coincidence_row`` of ``spice/coincidence_row.sp``. The README
lists the files that it includes, the co-simulation library of the logic and the simulator
settings.

Ports
-----

The ports are listed in the order of the subcircuit. Every digital port swings between VSS and
VDD.

==============  ==========  ========  ===================================================================
Port            Direction   Level     Function
==============  ==========  ========  ===================================================================
TRIG0..TRIG11   in          CMOS      pixel triggers, a rising edge starts the pixel's 2.5 ns unit pulse
CLK             in          CMOS      100 MHz calibration clock
RST_N           in          CMOS      reset, low active, asserted asynchronously and released through a two-stage synchroniser
ONE             out         CMOS      2.5 ns pulse for one or more photons
STROBE          out         CMOS      2.5 ns pulse for two or more photons within the window
CAL_DONE        out         CMOS      high once calibration has finished, low during reset and calibration
SUM             test        analog    summing node at the virtual ground of the main amplifier
VBN             test        analog    gate bias of the unit current sinks
VDD             supply      1.8 V     supply, 1.62 to 1.98 V
VSS             supply      0 V       ground
==============  ==========  ========  ===================================================================

Leave SUM and VBN unconnected in normal use, because any current drawn from either node shifts
the thresholds. The threshold testbench ramps its test current into SUM.

A trigger is taken on its rising edge, and the pixel ignores further edges until its pulse has
ended. The testbenches drive every trigger from two kit ``sky130_fd_sc_hd__inv_2`` cells into
10 fF, with edges near 0.1 ns and a high time of 5 ns. Shorter triggers have not been simulated.
Every testbench loads ONE, STROBE and CAL_DONE with 20 fF and a kit ``sky130_fd_sc_hd__inv_2``.

Operating conditions
--------------------

=============================  ===============================================================
Condition                      Value
=============================  ===============================================================
Supply VDD                     1.62 to 1.98 V, 1.8 V typical
Temperature                    -20 to 85 C
Clock                          100 MHz, driven in the testbenches with 50 ps edges through 50 Ohm
Reset release                  at least 1 us after VDD has reached its final level
Output load                    20 fF and one kit inverter on each output
=============================  ===============================================================

The rows of the specification run at three corners:

======  =======  ======  ===========  ============
Corner  Process  VDD     Temperature  R and C
======  =======  ======  ===========  ============
tt      tt       1.8 V   27 C         typical
slow    ss       1.62 V  -20 C        high
fast    ff       1.98 V  85 C         low
======  =======  ======  ===========  ============

The threshold rows run at slow only, with 16 mismatch samples at -20 C and 16 at 85 C, and the
supply current is held at tt only. The
configuration ``signoff/window_slow.toml`` holds the window, latency and pulse width at slow and
85 C, and with two mismatch samples at slow. The configuration ``signoff/crossed.toml`` runs the
stability, amplifier and core testbenches at eight further corners that cross process, supply,
temperature, and R and C.

Reset and calibration
---------------------

While RST_N is low, CAL_DONE is low, the pixels are disabled and both output monostables are held
off, so ONE and STROBE stay low. Both trim codes and the width code sit at 16. Release RST_N at
least 1 us after VDD has reached its final level, because the bias generator needs that time to
settle.

After the release the logic searches both thresholds and the pulse width side by side. It injects
calibration currents of 0.525 and 1.525 unit currents into SUM, so SUM moves during calibration.
CAL_DONE rises on the 49th rising edge of CLK after RST_N is released, and the specification
allows 64 cycles. The pixels and the output monostables are enabled at the same time, and ONE and
STROBE are valid from then on. Triggers that arrive before CAL_DONE produce no output.

The trim codes and the width code hold until the next reset, whether the clock keeps running or
stops. The window and threshold testbenches stop the clock two cycles after CAL_DONE, and the
function testbench keeps it running. Note that the trim is verified only at the temperature at
which it was made, so you should pulse RST_N again after a large change of temperature or supply.
A reset at any time, also during calibration, restarts the searches. The calibration logic is
described in the document Calibration logic (``doc/logic.rst``).

Function
--------

Each pixel pulse sinks one unit current from SUM. The ONE comparator switches when the current
into SUM exceeds 0.5 unit currents, and the STROBE comparator when it exceeds 1.5 unit currents.
Each trim DAC moves its threshold in steps of 0.05 unit currents from -0.8 to +0.75 unit currents
about its nominal value. The threshold error is the input current at which a comparator switches,
less 0.5 or 1.5 unit currents, in unit currents of the same run. It must stay within 0.2 unit
currents after trim.

The width search locks the pixel pulses and the output pulses to 2.5 ns, a quarter of the clock
period, through a replica of four delay cells. Every pulse must last 2.375 to 2.625 ns.

A lone photon gives one ONE pulse and never STROBE. Two pulses whose skew lies within the window
give STROBE, and two pulses 6 ns apart give two ONE pulses and no STROBE. Two pulses farther
apart than the window but less than 6 ns apart can give a single ONE pulse, and the second photon
is then lost.

The window and latency are measured on pairs of pulses at skews of 0, 0.5 and 1.0 ns, in 0.1 ns
steps from 1.3 to 2.8 ns, and at 3.0, 3.5 and 4.0 ns, in both orders and on rotating pixels:

- The coincidence window is the largest skew up to which every pair, in both orders, still gives
  STROBE. It must lie between 1.5 and 3.5 ns.
- The latency runs from the second current edge to the rising edge of STROBE. The current edge
  is taken where the pulse that switches the later pixel's unit current crosses half of VDD, and
  STROBE at half of VDD. The latency must not exceed 2.5 ns. It rises as the skew nears the edge
  of the window, and grows without bound at the edge itself, where the STROBE decision is
  marginal. The latency figures under Results are those of the skews listed above.

Results
-------

The tables below hold every row of every signoff configuration. "extracted core" means that the
testbench simulated the drawn core (the three amplifiers with their followers and the two
comparators) as extracted from its layout, while the other blocks are their schematics. signoff
prints such a row as met or missed "on the schematic" because some cells of the testbench have no
layout. "model" marks the rows of the model testbench, whose transistor side is the extracted
core. "RTL" marks the logic testbench and the reset test, and "routed netlist" the rows of the
OpenROAD flow. A phase margin of 180 deg means that the loop gain stays below unity, so the loop
has no crossing.

Every row of the specification holds in the clean-clone ``.ci/run`` of commit 354750a, on the
extracted core: the window is 2.0, 1.8 and 2.0 ns at tt, slow and fast, 1.7 ns at slow and 85 C
and 1.7 to 1.9 ns with mismatch at slow, and the latency at most 2.13 ns, at slow and 85 C. The
drawn core takes 16330 um2 against its budget of 4000 um2, and its wiring exceeds the wire budget
of every timing net (``doc/records/wire_budget.txt``), so the margins that the schematic holds
(window at least 1.8 ns and latency at most 2.1 ns at every corner, ``make schematic-margins``,
``doc/records/schematic_margins.txt``) are not yet held extracted at slow and 85 C. Every item
that is not met carries its reason from ``signoff/pending`` in the tables below, and the open
items of the project follow them.

.. include:: datasheet_tables.rst

Layout
------

.. figure:: core_layout.png
   :width: 640px

   The drawn core (three amplifiers, their followers and two comparators), drawn by
   ``layout/core_layout.py`` and pictured by ``layout/snapshot.py`` (``make layout-picture``).
