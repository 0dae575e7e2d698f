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
     - The loop bench prints its initial phase error. The model starts at zero phase too, and ``model_sweep`` runs it with ref 1 ns after and before fb (26 and 13 cycles in band 0 against 21, recorded in the notes).
     - yes
   * - DR-5
     - serious
     - A lock detector clocked by ref alone keeps lock high when ref stops, and a stalled divider with its window frozen open sets lock on a hung loop.
     - A hit also needs a toggle on the falling edge of fb since the previous ref edge, and a counter in the fb domain clears lock when three fb periods pass with no ref edge.
     - Testbench cases for a stopped reference and for early and late frozen at 1 and 0, in the RTL testbench and in the testbench around the model (``logic`` bench, ``fb_activity_dropped`` fault).
     - yes
   * - DR-6
     - moderate
     - With the measured Kvco of a linear curve (2.3 to 3.3 GHz/V), R = 6 kΩ, C1 = 16 pF and C2 = 0.8 pF leave 48° of phase margin.
     - R = 4.5 kΩ, C1 = 28 pF, C2 = 0.93 pF, set again from the measured Kvco.
     - ``phase_margin`` at every corner (``model`` bench), the ``c1_tenth`` fault, and the sweep of ±25% of Icp·Kvco in ``model_sweep`` (55.8 to 62.8° at tt, recorded in the notes).
     - yes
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
     - A model test with vctrl outside its table in both simulators (``tests/test_model.py``), and ``lock_time`` at every corner.
     - yes
   * - DR-9
     - moderate
     - The first reading had the supply term the wrong way round: the ring needs less current at a higher supply, so the highest vctrl at target is slow and cold at 1.08 V, and the lowest fast and hot at 1.32 V (corrected by DR-14, from the first circuit's runs).
     - ``ss_cold`` is at 1.08 V and ``ff_hot`` at 1.32 V. The vctrl row runs at both ends of the supply at every corner, and ibias ±10% is among the crossings.
     - ``vctrl_target`` at vdd 1.08 and 1.32 V at every corner, and the crossings run (``make crossings``).
     - row yes, crossings target yes
   * - DR-10
     - moderate
     - With adc_bridge's default thresholds every ref edge is two posedges in Icarus, so the loop would run a detector that counts twice as fast as the one its testbench checked.
     - In ``lock_cosim`` the bridges switch at vdd/2, with equal low and high thresholds, and 1 ps delays. The loop bench feeds the detector, after its loop run, one event at each crossing of vdd/2 by ref, fb, early and late in that run, through a d_source, so each edge is one edge in Icarus.
     - The ``lock_cosim`` bench (window held open, lock rises at reference edge 19, as in the testbench), the tests of ``measure.logic_events`` (crossing times and levels of a known square wave, order of two signals either way), and the loop bench prints the edge at which lock rose.
     - yes

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists, benches, notes and CI run, with short scratch runs at one corner where a finding needed one. The rows below give each finding, the repair made and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 26 20 8

   * - ID
     - Severity
     - Failing case
     - Repair
     - Covered by
     - Exists now
   * - DR-11
     - serious
     - At ss_hot and 1.08 V, upb and dnb lagged up and dn by 20 to 23 ps at turn-on (pass gate against inverter), so each switch pair broke before it made; dsum fell to 0.34 V and the down switch delivered less charge than the up switch, +29 and +35 ps of net up charge.
     - Each switch pair is driven make-before-break from one inverter chain through two matched NAND gates, so both on-edges come from equal inverters and the pair overlaps at both edges (``circuits/pfd.spice``). The pump's steering topology is kept.
     - ``pfd_check`` prints the overlap of each pair at both edges; ``pump_charge`` with the top level's loads; ``phase_offset`` at every corner on the extracted core.
     - yes
   * - DR-12
     - serious
     - The ring nodes, the closing wire and psrc/nsrc carried no wire-load estimate; 1.5 fF a ring node moved vctrl at target by +83 to +123 mV at tt.
     - The VCO is drawn (``layout/core.py``) and its current gain centred on the extracted netlist; the wire-load estimates left its schematic before the first LVS.
     - ``vctrl_target`` on the extracted VCO, in ``signoff/vco.toml`` and in the locked row of ``signoff/pll.toml``.
     - yes
   * - DR-13
     - serious
     - The slower fb edge into the PFD (inferred) added to the ss_hot offset, and ``pump_charge`` drove ref and fb from identical sources.
     - The divider's fb, early and late outputs come through tapered chains that give fb an edge like the reference's; ``pump_charge`` takes fb from the divider's own output chain.
     - ``pump_charge`` (fb from the divider), ``phase_offset`` at every corner.
     - yes
   * - DR-14
     - serious
     - vctrl at target spread 0.371 to 0.822 V: the V-to-I's current carried the threshold and spread 1.72×, the ring 1.49×, compounding to 2.37× at a fixed vctrl. DR-9's premise was the wrong way round.
     - The V-to-I device is driven by its own amplifier (``vco_amp``, a leaf cell closed at its ports in ``pll.spice``), which forces vctrl across an rppd network against 0.28 vdd, so its current holds no threshold and falls as vdd rises; the expanding degenerated mirror, the band legs and the floor current from ibias stay. The lock's corners moved (``ss_cold`` 1.08 V, ``ff_hot`` 1.32 V). The spread terms before and after are tabled in the notes.
     - ``vctrl_target`` at every corner and both supply ends on the extracted VCO; ``vco_amp_stability`` (a row of the project's own); ibias ±10% in ``make crossings``.
     - yes
   * - DR-15
     - moderate
     - The mean phase error over the last 30 cycles still held the loop's slow tail.
     - The loop bench prints the mean over cycles 70 to 85 and 85 to 100 as well (``phase_offset_70_85_ps``, ``phase_offset_85_100_ps``).
     - The loop bench's two half-window figures, and ``tests/test_measure.py`` for ``mean_phase_error``.
     - yes
   * - DR-16
     - moderate
     - The ``vco`` and ``noise`` decks returned ibias's 1 MΩ to vdd and the loop and pump benches to vss, so the floor current differed by 12%.
     - Every bench biases alike: 10 µA (``ibias_ua``) with 1 MΩ to a vdd_bias source at vdd.
     - ``vco``, ``noise``, ``vco_amp``, ``pump``, ``buffer``, ``pump_charge`` and ``loop`` share the source lines.
     - yes
   * - DR-17
     - moderate
     - CI took 184 CPU-minutes before the extracted netlists slowed the loop.
     - The step trial on the extracted loop kept an 8 ps largest step (every figure moved by less than a tenth of its margin at tt and ss_hot). The loop bench merges the extracted netlist's parallel fingers, which halves its CPU with no figure moved. The lock detector's bridges made ngspice cut its truncation tolerance to 1, so the detector now runs after the loop run on its waveforms, and the loop run needs 40% fewer points. A relative tolerance of 1e-3, first rejected because the detector in the run saw a miss, was tried again with the detector outside the run and kept (no figure moved by a tenth of its margin, lock held). ``pump_charge`` takes a 2 ps step and the ``vco`` bench a 10 ps step, each checked against the smaller step at one case, and both run with merged fingers. With the model, logic and flow benches and their faults, the last CI run took 25.7 minutes and 175.4 CPU-minutes.
     - The step trial, the merge comparison, the loop without bridges, the tolerance trial, the merged benches and the CI timing in the notes; ``tests/test_netlist.py``, ``tests/test_merged.py`` and the tests of ``measure.logic_events``.
     - yes
   * - DR-18
     - serious
     - The loop bench's .ic named ``xpll.vctrl``, a port, and was ignored; the operating point then failed at the moved ``ss_cold`` and the run passed its time limit.
     - The .ic names the top-level ``vctrl``, and the loop bench fails at once on "timestep too small", "non-existent node" or a transient operating point. The extracted core still failed gmin and source stepping at ss_cold in some preset runs, so the loop deck sets ``rshunt`` to 10 GΩ.
     - The loop at ``ss_cold`` in both bands, inside its time limit.
     - yes

Smaller items from the same review:

- The ``vco`` bench reused edge_a and edge_b from the previous run when a measurement failed. Both are reset before each run, and a run with too few edges is run again for seven floor periods instead of measuring nothing (``vco`` bench).
- Comments that narrated design history were taken out of the circuits and the history kept in the notes; a search of ``circuits/`` for 'now', 'was', 'before' and 'instead' finds none left beside a device.
- Benches take their loads from the top level: ``pfd_check`` and ``pump_charge`` carry its 8 fF on up, upb, dn and dnb.
- The ``noise`` deck finds its own target vctrl instead of a fixed 0.519 V.

Review of the drawn core and the model
--------------------------------------

The drawn core, the model, the lock detector's benches and flow and the datasheet were reviewed by reading them and by their CI run, with scratch runs on the extracted cells where a finding needed one (an .ac of the V-to-I path, the ``vco`` bench on a resistance extraction, and the ``vco`` bench with eight mismatch samples). The rows below are those that concern the drawn VCO and the loop's phase margin. DR-21, DR-23 and DR-24 are taken up with the VCO's phase noise and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 26 20 8

   * - ID
     - Severity
     - Failing case
     - Repair
     - Covered by
     - Exists now
   * - DR-19
     - serious
     - At ff_hot in band 0, locked at 0.50 V of vctrl, the model gave 54.2° of phase margin at 10.5 MHz, because it took the VCO as a static gain. On the extracted cells the path from vctrl through ``vco_amp``, the V-to-I device and the expanding mirror to pgate and ngate had a gain of 1.15 at −12 to −14° at the crossover and peaked at 1.48 near 27 MHz (1.68 near 37 MHz at tt). With that response in the loop gain the crossover moved to 12.3 MHz, the phase margin fell to 34° and the gain margin to 2.9 dB (54.9° and 6.9 dB at tt in band 0). The finding put the peak down to the Miller capacitor's feed-forward zero on sense, which DR-27 corrects. Sense does not peak. Drive, the gate of the V-to-I device and of its copy, does, because the copy mirrors the device's whole current, which includes the current that charges sense and the Miller branch. A Miller capacitor of a quarter of the area raised the peak.
     - The ``model`` bench measures the V-to-I's response H(jω) with an .ac of the extracted VCO and amplifier at the lock vctrl and the run's corner. It combines the normalised transfers to the two leg gates, each weighted by the frequency's sensitivity to that gate, takes the phase margin from L(jω)·H(jω) and prints the gain margin. The real-number model runs vctrl through a filter fitted to H. The loop itself was redesigned as described under DR-27.
     - ``phase_margin`` at every corner with the response in the model, and ``gain_margin`` (6 dB or more, a row of the project's own).
     - yes
   * - DR-20
     - serious
     - Every vdd and vss path of the drawn VCO was 0.3 µm wide with single-cut via stacks, and the clk_out driver shared them. With wire resistance extracted, vctrl at target at ss_hot in band 1 was 0.963 V against 0.736 V with capacitance alone, and at tt the rails dropped 31 to 35 mV on average at the legs against 6 to 7 mV at the bias diodes.
     - vss on Metal5 and vdd on TopMetal1, each from one pin, with via arrays onto every stage's rail. The bias block takes its supplies from the pin's point of each strap, so the diodes and the legs they set see the same rail, and the output buffer has wires of its own to the pins. The drop at the legs is now under 0.2 mV on average.
     - ``signoff/vco_rc.toml``: vctrl at target in band 1 with resistance and capacitance extracted, at tt, ss_cold, ss_hot and ff_hot, and the rail drop before and after in the notes.
     - yes
   * - DR-22
     - minor
     - The keeper's comment in ``vco.spice`` gave about 1 mV of amplifier offset, against 13.8 mV measured at ff_hot and 7.1 mV at tt.
     - The comment gives the measured offset and says that it only shifts vctrl at target, which the loop finds by itself.
     - Reading.
     - yes
   * - DR-25
     - serious
     - At ss_cold in band 1, in a mismatch sample, the divider stopped once the VCO passed about 1.44 GHz, because the 0.6/0.3 µm inverter on the ring node drove buf1's 7.4 fF of wire and lost its pulse width. A vctrl overshoot past 0.85 V in such a part would stop fb, and the loop would then stay at the rail. The ``vco`` bench gave top_ghz = 0 for that sample and the failure hid as a missing figure.
     - Every stage carries a second inverter (1.5/0.75 µm) after its ring-node inverter, inside the stage cell, so each ring node keeps the same load and the first inverter drives about 4 fF. The buffer's first stages are larger. The ``vco`` bench names a missing fb or clk_out edge at vctrl = vdd and goes on.
     - ``fb_follows_top`` (8 fb over clk_out within 1% at vctrl = vdd, ss_cold and ss_hot, 8 fixed-seed samples) and ``fb_follows_top_nominal`` (tt and ff_hot), from the ``vco_output`` bench, and the planted fault ``stage_buffer_on_nsrc``.
     - yes
   * - DR-26
     - moderate
     - At the lock frequency clk_out's duty cycle spread 41.6 to 53.5% over eight mismatch samples at ss_cold in band 1, and the serializer takes clk_out.
     - The same chain. Almost all of the spread came from buf1's slow edges, since the ring nodes themselves sat at 50.1 to 50.9%.
     - ``clk_duty`` (45 to 55%, ss_cold and ss_hot, 8 fixed-seed samples) and ``clk_duty_nominal`` (tt and ff_hot).
     - yes

Review of the VCO's rails and output chain
------------------------------------------

The VCO's supply rails and output chain were reviewed by reading the netlists, benches, layout script and notes, by their CI run in a fresh clone, and by scratch runs on the extracted VCO and amplifier at the eight lock points of that run (an .ac of vctrl to drive, sense, pgate and ngate, the same with the Miller capacitor at a quarter of its area, and the model bench's own loop gain multiplied by that response). The rows below are those on the loop's margins, vctrl at lock and the tuning curve. DR-29 and DR-31 are not taken up here.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 26 20 8

   * - ID
     - Severity
     - Failing case
     - Repair
     - Covered by
     - Exists now
   * - DR-27
     - serious
     - DR-19 was measured again on the VCO with its new rails and output chain. With the V-to-I's response in the model bench's own loop gain, ff_hot in band 0 had 30.7° of phase margin and 2.6 dB of gain margin where the bench reported 53.7°, ff_hot in band 1 had 40.6° and 4.0 dB, and tt in band 0 had 53.9° and 6.7 dB. The response peaked at 1.48 near 27 MHz at ff_hot (1.67 near 37 MHz at tt and 2.07 near 67 MHz at ss_cold), and the crossover without it spread 2.50 to 10.75 MHz over the corners (4.3×). Sense, the amplifier's closed-loop output, does not peak, so DR-19's cause was wrong. Drive, the gate of the V-to-I device and of its copy, peaks at 1.50 (ff_hot), 1.70 (tt) and 2.15 (ss_cold), because the copy mirrors the device's whole current, which includes the current that charges sense and the Miller branch as well as the resistor's. With the Miller capacitor at a quarter of its area the peak rose to 2.4, 3.3 and 4.6 at the same corners.
     - The response is in the model as under DR-19. The pump current now follows the VCO's control current. A sink in the VCO's bias (``xmn_track``) copies the legs' unit current into the pump's PMOS diode, next to one fixed feed unit and a start-up boost of four units below about 0.4 V of vctrl. The amplifier's tail went from four to six units. The crossover now spreads 2.5 to 6.2 MHz over the corners (2.4×), against 2.5 to 10.8 MHz (4.3×) before.
     - ``phase_margin`` at every corner with the response in the model, and ``gain_margin``.
     - yes
   * - DR-28
     - moderate
     - vctrl at the lock frequency over 8 fixed-seed mismatch samples in band 1 (``vco_output`` bench) spread 0.717 to 0.767 V at ss_hot and 0.694 to 0.739 V at ss_cold, against 0.734 and 0.712 V nominal. Wire resistance adds up to 11 mV (``vco_rc``), which puts the worst sample near 0.78 V. The locked row is nominal, and a part past 0.80 V leaves the pump outside the range in which its mismatch is checked. No row read the figure.
     - A row of the project's own, ``lock_vctrl``, holds every sample at ss_cold and ss_hot in band 1 within 0.40 to 0.80 V. It shares the runs of ``fb_follows_top`` and ``clk_duty`` and costs no simulation.
     - ``lock_vctrl``.
     - yes
   * - DR-30
     - moderate
     - The tuning curve's slope from 0.6 to 0.8 V over its slope from 0.4 to 0.6 V (``slope_ratio`` of the ``vco`` bench) was 0.53 (ss_cold, band 1, 1.08 V) to 0.83 (ss_cold, band 0, 1.32 V), and 0.53 to 0.65 in every case at 1.08 V, so the slope fell by up to half across the window. Starving mirrors sized for a linear curve are the design's distinguishing technique, and Kvco at lock spread 1.12 to 5.38 GHz/V (4.8×) over the corners, partly because the slow corners lock on the curve's flattened top. No row read the linearity and the datasheet did not give it.
     - No change was made to the tuning curve. The datasheet gives both slopes and their ratio at every corner and supply end in both bands, read from the logs of the ``vco`` runs. No slope-ratio row was added, because the curve did not change.
     - The datasheet's tuning-curve table and its tests in ``tests/test_datasheet.py``.
     - yes

The VCO amplifier's bench
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 26 20 8

   * - ID
     - Severity
     - Failing case
     - Repair
     - Covered by
     - Exists now
   * - DR-32
     - serious
     - The bench injected at minus, where the Miller capacitor lands, and read 64.2° where the loop had 46.0° (tt, 1.32 V).
     - Broken at the input pair's gates by double injection. Compensation 16 kΩ and 1.1 pF.
     - ``vco_amp_stability``
     - yes
