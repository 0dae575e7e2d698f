Design review
=============

The architecture was reviewed by reading, before any block was designed, against the specification and its locked limits. Each finding below gives the case that fails, its severity, the change made to the design and the test or run that covers it. The last column says whether that test or run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 26 20 8

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Exists now
   * - DR-1
     - serious
     - A fixed or floating dummy node of the pump sits 0.15 V or more from vctrl at some corner, so the switched nodes carry 2 to 5 fC a cycle into vctrl. The static phase offset reaches 70 to 370 ps and the DC pump bench cannot see it.
     - The pump buffer, a block of its own, holds the dummy node at vctrl within 6 mV. Its stability is a locked row (``buffer_stability``).
     - ``pump_charge`` bench (net charge a cycle as an offset, 25 ps budget, printed as a stretch row of the project) and ``phase_offset`` at every corner.
     - yes
   * - DR-2
     - serious
     - The PMOS stack budgeted cold needs 0.36 V of the 0.28 V left at 1.08 V, 85 °C and vctrl = 0.80 V, so the up current falls about 15%.
     - Headroom budgeted at 1.08 V and 85 °C (0.11, 0.10 and 0.04 V). ``ss_hot`` at 1.08 V is a corner, and the pump row runs at both ends of the supply.
     - ``pump_mismatch`` at ``ss_hot`` and at vdd 1.08 and 1.32 V.
     - yes
   * - DR-3
     - serious
     - A loop run of 100 cycles takes 17 to 34 CPU-minutes, and a planted fault caught by a loop row would rerun six to eight of them.
     - The loop's step is set by one run with the step halved, loop runs are budgeted at 20 CPU-minutes, and no planted fault is aimed at a loop row.
     - The loop bench prints CPU time and accepted points. The halving run and one timed CI run are in the notes.
     - bench yes, runs in the notes
   * - DR-4
     - serious
     - Settling from the preset moves by up to 30% with the initial phase of fb against ref, so a transistor run whose phase is left to the ring's start-up cannot be compared with the model.
     - The loop bench starts the ring and divider from defined states and places the first rising edge of ref on the first rising edge of fb found in the preset search. The model starts at zero phase too.
     - The loop bench prints its initial phase error. The model runs at zero phase and at ±1 ns once.
     - loop yes, model no
   * - DR-5
     - serious
     - A lock detector clocked by ref alone keeps lock high when ref stops, and a stalled divider with its window frozen open sets lock on a hung loop.
     - A hit also needs a toggle on the falling edge of fb since the previous ref edge, and a counter in the fb domain clears lock when three fb periods pass with no ref edge.
     - Testbench cases for a stopped reference and for early and late frozen at 1 and 0.
     - yes (RTL testbench)
   * - DR-6
     - moderate
     - With the measured Kvco of a linear curve (2.3 to 3.3 GHz/V), R = 6 kΩ, C1 = 16 pF and C2 = 0.8 pF leave 48° of phase margin.
     - R = 4.5 kΩ, C1 = 28 pF, C2 = 0.93 pF, set again from the measured Kvco.
     - ``phase_margin`` at every corner, and a sweep of ±25% of Icp·Kvco in the model.
     - no (model not built)
   * - DR-7
     - moderate
     - Mirror units of 20 µm² give 3σ of 4.7 to 6.5% up against down, 8.5% with the systematic terms at slow and cold.
     - Units of at least 80 µm² (NMOS) and 40 µm² (PMOS), with feed and diode groups of five units.
     - ``pump_mismatch`` with 20 fixed-seed samples at every corner.
     - yes
   * - DR-8
     - moderate
     - The lock-time run lifts vctrl to about 0.88 V, outside the 0.40 to 0.80 V where the pump was characterised, and a model that extrapolates reports a short lock time.
     - The model's tables run from 0 V to vdd, and the model stops with an error outside them.
     - A model test with vctrl outside its table, and ``lock_time`` at every corner.
     - no (model not built)
   * - DR-9
     - moderate
     - The highest vctrl at target is at slow and cold at 1.32 V, which no corner ran.
     - ``ss_cold`` is at 1.32 V and ``ff_hot`` at 1.08 V. The vctrl row runs at both ends of the supply, and ibias ±10% is among the crossings.
     - ``vctrl_target`` at vdd 1.08 and 1.32 V at every corner, and the crossings run.
     - row yes, crossings no
   * - DR-10
     - moderate
     - With adc_bridge's default thresholds every ref edge is two posedges in Icarus, so the loop would run a detector that counts twice as fast as the one its testbench checked.
     - The bridges switch at vdd/2, with equal low and high thresholds, and 1 ps delays.
     - The ``lock_cosim`` bench (window held open, lock rises at reference edge 19, as in the testbench), and the loop bench prints the edge at which lock rose.
     - yes
