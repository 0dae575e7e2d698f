Design notes
============

Runs and design failures of the first circuit, in the order they were met. Every figure here is from the schematic (transistors with estimated wire loads) unless it says otherwise, and names the run that made it.

Runs
----

Loop step
   The loop bench's largest time step is 4 ps. One loop run at tt in band 0 was repeated with 2 ps (``benches/loop.py --max-step 2e-12`` under the signoff environment of tt, band 0), against the 4 ps run of ``signoff sim signoff/pll.toml loop --corner tt``. Both are schematic.

   .. list-table::
      :header-rows: 1

      * - Figure
        - 4 ps
        - 2 ps
        - Moved
        - Margin to the limit
      * - settle_cycles
        - 27
        - 27
        - 0
        - 43 cycles
      * - phase_offset_ps
        - −25.59
        - −25.53
        - 0.06 ps
        - 24.4 ps
      * - period_deviation_pct
        - 0.0188
        - 0.0191
        - 0.0003
        - 1.48
      * - frequency_error_pct
        - 0.00067
        - 0.00068
        - 0.00001
        - 0.499
      * - power_mw
        - 0.7074
        - 0.7072
        - 0.0002 mW
        - 1.29 mW
      * - accepted_points
        - 212,614
        - 404,192
        -
        -
      * - cpu_s
        - 1216
        - 2100
        -
        -

   Every figure moved by far less than a tenth of its margin, so 4 ps stands. Both runs read lock as 1 at the end. The lock edges of the two runs (28 and 99) are not compared, because the 2 ps run still had the bridge thresholds 2 mV apart (see below).

Lock from enable
   ``make startup`` runs the whole loop on transistors at tt in band 0 from enable with the filter discharged (vctrl and C1 at 0 V, enable rising at 2 ns) for 3 µs, with the lock detector in d_cosim. It settled to the settling criterion 1.156 µs after enable, against the specification's 3.0 µs for the model's lock time, and ended at vctrl = 0.592 V. Lock rose 1.532 µs after enable. The run took 4581 s of CPU and 787,210 accepted points, and used the bridge thresholds 2 mV apart that were later made equal, so its lock edge may be late by a lost hit. It is schematic and not part of CI.

Divider range
   The divider divides by 8 with the right phases from 0.2 to 4.5 GHz at tt and at ff_hot, and fails at 5 GHz (``divider_range``). At ss_hot it reaches 2.0 GHz in that bench and 2.5 GHz in a direct run. The VCO runs from its floor of 0.276 GHz (tt, band 0, 1.08 V) to 2.27 GHz at vctrl = vdd (tt, band 1, 1.32 V), and from 0.177 to 2.70 GHz over every corner and supply, with 1.84 GHz at ss_hot (``vco`` in the first whole ``signoff run``), so the divider covers the VCO's whole range at each corner.

First whole signoff run
   The first ``signoff run signoff/pll.toml`` of the whole circuit took 28.4 minutes of wall time and 178 CPU-minutes, while two more loop runs (the step halving and the start-up) shared the machine. Loop runs took 952 to 1360 s of CPU and 168,000 to 219,000 accepted points each. Its loop figures (schematic):

   .. list-table::
      :header-rows: 1

      * - Corner, band
        - Preset vctrl
        - Settling
        - Offset
        - Period deviation
        - Power
      * - tt, 0
        - 0.582 V
        - 27
        - −25.6 ps
        - 0.019%
        - 0.71 mW
      * - tt, 1
        - 0.616 V
        - 36
        - −28.3 ps
        - 0.050%
        - 0.83 mW
      * - ss_cold, 0
        - 0.708 V
        - 30
        - −26.6 ps
        - 0.031%
        - 0.83 mW
      * - ss_cold, 1
        - 0.741 V
        - 41
        - −25.1 ps
        - 0.062%
        - 0.97 mW
      * - ss_hot, 0
        - 0.875 V
        - not settled
        - −176.7 ps
        - 0.36%
        - 0.63 mW
      * - ss_hot, 1
        - none
        - no run
        -
        -
        -
      * - ff_hot, 0
        - 0.445 V
        - 25
        - −7.3 ps
        - 0.032%
        - 0.60 mW
      * - ff_hot, 1
        - 0.476 V
        - 33
        - −8.6 ps
        - 0.047%
        - 0.70 mW

Loop at the corners with the second VCO
   After the VCO was reworked for range at 1.08 V, the loop was run again at the three other corners in both bands (``signoff sim signoff/pll.toml loop --corner C``, schematic). Every run found its preset and locked, and lock rose at reference edge 19 in each.

   .. list-table::
      :header-rows: 1

      * - Corner, band
        - Preset vctrl
        - Settling
        - Offset
        - Period deviation
        - Power
      * - ss_cold, 0
        - 0.637 V
        - 26
        - −22.4 ps
        - 0.031%
        - 0.94 mW
      * - ss_cold, 1
        - 0.663 V
        - 34
        - −19.6 ps
        - 0.054%
        - 1.09 mW
      * - ss_hot, 0
        - 0.685 V
        - 31
        - −65.1 ps
        - 0.042%
        - 0.71 mW
      * - ss_hot, 1
        - 0.753 V
        - 48
        - −76.3 ps
        - 0.066%
        - 0.83 mW
      * - ff_hot, 0
        - 0.391 V
        - 22
        - −3.5 ps
        - 0.018%
        - 0.66 mW
      * - ff_hot, 1
        - 0.416 V
        - 29
        - +0.3 ps
        - 0.035%
        - 0.77 mW

CI run
   One whole ``.ci/run`` in a fresh clone with an empty HOME (``make test``: build, measurement tests, logic testbench and ``signoff run signoff/pll.toml``) took 1579 s (26.3 minutes) of wall time on 8 cores and ended in SIGNOFF OPEN with exit 0. Its loop runs at tt took 1187 s (band 0) and 970 s (band 1) of CPU. Every row of the specification that has a bench ran and printed. The open rows are phase_offset at ss_hot, vctrl_target in 4 of 16 cases, and the rows of the model, logic and flow benches, which are not built.

Design failures
---------------

Static phase offset at ss_hot
   With the second VCO the loop locks at ss_hot, but with fb leading ref by 65.1 ps in band 0 and 76.3 ps in band 1, against 50 ps. At that corner the PFD's pulses are 232 ps long (147 ps at tt) and vctrl sits at 0.69 to 0.77 V, where ``pump_charge`` at tt already shows +21 ps of net up charge. The cause has not been separated yet between pump mismatch over the longer pulse, charge injection and PFD skew, and the row stands in the pending list.

VCO range collapses at 1.08 V
   The first whole run found the VCO unable to reach 98% of 1.25 GHz at ss_hot (1.140 GHz at vctrl = 0.95 V), and vctrl at target was 0.908 V at ss_hot band 0 and above vdd at ss_cold at 1.08 V. The VCO had been checked at 1.2 V and at ss_cold and ff_hot at their own supplies only. A DC sweep at ss_cold and 1.08 V showed the cause: the dense starving legs needed gate drives of 0.80 V (NMOS) and 0.76 V below vdd (PMOS), so the four-device stack of each stage ran out of headroom, while the input device of the V-to-I kept 0.22 V across it. The legs are now three times wider at the same current, as two fingers sharing one drain, the inverter is 1.5 µm over 1 µm, the mirror copies facing vdd are 1 µm long, and the current gain is about 1.6 times higher. See the vctrl_target attempts below for the figures.

vctrl at target spreads over 0.45 V
   The window for vctrl at target is 0.40 V wide (0.40 to 0.80 V), and the ring's frequency at a given current depends on corner and supply more than the degenerated input does, so the spread of vctrl at target over the sixteen corner, supply and band cases is about 0.45 V at any current gain. A higher gain only moves the spread up or down. Two attempts are recorded, both schematic, from the ``vco`` bench:

   1. First cut, light degeneration (w = 4 µm, l = 1 µm, 4 kΩ): 0.408 to 0.747 V in twelve cases, 1.143 V at ss_cold band 0 and 0.908 V at ss_hot band 0 at 1.08 V, and not reached at ss_cold and ss_hot band 1 at 1.08 V (first whole ``signoff run``).
   2. Wider shared-drain legs, long mirror copies, 1.6 times the gain: 0.418 to 0.767 V in twelve cases, 0.822 V at ss_cold band 1 at 1.08 V, 0.391 V and 0.371 V at ff_hot band 0 at 1.08 and 1.32 V, and 0.383 V at ff_hot band 1 at 1.32 V (``signoff sim signoff/pll.toml vco --corner C --at band=B`` at each corner). Legs of l = 0.26 µm flattened the curve, decoupling on the mirror gates changed nothing, and starving devices next to the output were linear but three times too slow.

   The row stays in the pending list. A third attempt would change the structure, for example a regulated ring supply that removes the supply term of the spread.

Pump benches lost their buffer
   Bringing the pump buffer's inverting input out as a port left the ``pump`` and ``pump_charge`` decks with the old instance line, so every pump run of the first whole run failed. Both decks now tie the new port to the dummy node, as the top level does.

Wire-load estimates below the capacitor model's range
   The first block cuts carried their wire loads as cap_cmim of 1.1 to 2.6 µm, below the model's 7 µm minimum. They are now plain capacitors of 3 to 11 fF, because the kit has no wire device and an extraction gives plain capacitors too.

Lock detector stalled itself after enable
   In the Icarus testbench lock rose at reference edge 23 instead of 19. The stopped-reference counter in the fb domain counted the synchroniser's own latency after enable as three idle fb edges, declared a stall and cleared the reference domain once. The counter now arms on the first reference edge that reaches the fb domain, and the stall is declared one idle edge early because the synchroniser hides one fb period. Run: ``make logic-test``.

Lock detector counted from an unknown state in d_cosim
   In the ``lock_cosim`` bench lock rose at reference edge 18, one early. The detector's enable was low from time 0, so Icarus saw no falling edge, the asynchronous reset never acted and the fb toggle started unknown, which counted as a hit. The benches now start the detector's enable high and pull it low before the first reference edge, and read lock above 0.75 vdd so that an unknown output (vdd/2 from the bridge) never reads as lock. Run: ``signoff sim signoff/pll.toml lock_cosim --corner tt``, lock at edge 19 after the fix.

Lock detector lost lock in the loop
   In the first loop run at tt in band 1 the loop settled after 36 cycles, but lock rose only at reference edge 82 and fell at the next, so ``lock_detected`` read 0. The input bridges switched 2 mV either side of vdd/2, and a time point that fell inside that band gave fb an unknown value for 5 ps, which Icarus read as two falling edges. The fb toggle then changed twice between reference edges and the hit was lost. The bridges now have equal thresholds at vdd/2, so no input is ever unknown. With fb leading ref by 28 ps, the loop's offset, the ``lock_cosim`` deck now gives lock at edge 19 and holds it for 60 cycles (a scratch copy of the deck).

PFD reset pulse too long
   The first PFD gave up and down pulses of 552 ps at zero phase error (``pfd_check`` at tt), against the intended 120 ps. Removing its two-inverter delay brought it only to 428 ps, because a cross-coupled latch on the outputs fought every edge and the slave's PMOS stack was slow. One AOI gate now resets the flip-flops when both are set and while enable is low, reading them directly so that the output drivers lie outside the reset loop, the clocked PMOS of the slave sits next to its output, and upb and dnb are matched to up and dn by an always-on pass gate. The pulses are now 147 ps at tt, 149 ps at ff_hot and 232 ps at ss_hot (``pfd_check``).

PFD gain steep and asymmetric near zero
   A ±20 ps phase step gave about ±27 ps of pulse-width difference, with 1.7 ps between the two signs, because the slow rise inside the flip-flop shortened the late side's pulse. Mirrored NMOS stacks in the reset gate removed the asymmetry, and the reordered slave brought the gain to ±22.3 ps (``pfd_check`` at tt). The remaining 11% excess shrinks with a wider pulse (±20.1 ps at 224 ps) and is kept, because a wider pulse costs offset through pump mismatch.

Divider divided by 9 at 4 GHz
   The path in which one stage's output falls and the next stage's input must rise was too slow. The input PMOS pair and the output inverters were widened (``divider_range`` at tt, now correct from 0.2 to 4.5 GHz).

Divider skipped a state from 0100
   Started from the illegal state 0100, the ring skipped 1111: when qb3 fell while the clock was high, charge from the node between the stacked PMOS reached the evaluation node and set the flip-flop. The clocked PMOS now sits next to the output, and every illegal state returns to the cycle within five clocks (``divider_range``, ``self_correct_ok = 1``).

Pump legs gave 7.3 µA instead of 5 µA
   Legs of w = 25 µm against diode units of w = 10 µm carried 7.3 µA, because in this kit the current per µm of W rises with W. Mirror ratios are now set by counting equal fingers, which gives 24.2 µA up and 24.4 µA down in band 0 (``pump`` at tt, nominal). The failure was seen in scratch operating-point runs of the pump alone.

Pump systematic mismatch of 7 to 8.8%
   The first 20-sample ``pump`` run at tt showed 7 to 8.8% up against down. The down diode's cascode sat in triode, because the NMOS Vgs was only 0.25 V, and the cascode widths differed. NMOS units of 2 µm by 20 µm fingers (Vgs about 0.43 V) with fingered cascodes give 1.1% at tt.

Pump buffer phase margin 54°
   ``buffer`` at tt and 1.08 V gave 54°. The Miller capacitor went from 0.38 to 0.86 pF and its series rppd from 6 to 20 µm long, for 81°.

Pump buffer could not hold the dummy node
   At ss, −40 °C and 1.32 V the buffer could not sink 25 µA (74 mV off) with l = 1 µm sinks, which are weak when cold, and at ss, 85 °C and vctrl = 0.80 V it could not source (47 mV off). The sinks are now l = 4 µm with twenty fingers and the output PMOS is 120 µm wide, and the dummy node follows within 3.7 mV in the worst of those cases (scratch operating-point runs of the pump and buffer at those corners, then ``buffer`` at every corner in the CI run, worst margin 78.2°).

Pump charge offset of −65 to +54 ps
   ``pump_charge`` first gave −30 ps, then −65 to +54 ps over vctrl. The PFD outputs were loaded unequally (12 µm of PMOS gate on up against 3 µm on dn), so the down pulse was 6 to 13 ps wider, and wide switches carried channel charge from out to the dummy side every cycle. With balanced loads, 2 µm switches and shorter cascodes the offset is +20.4 ps in band 0 and +20.5 ps in band 1 (``pump_charge`` at tt), both at vctrl = 0.80 V.

VCO Kvco 1.35 GHz/V and a square-root tuning curve
   Wide starving legs at low current density stored charge on each stage's internal supply node and dumped it at every edge, so the frequency went as the square root of the current. Minimum-length dense legs, with a separate wide input diode to keep the input device saturated up to 0.8 V, and light degeneration of the input device (w = 4 µm, l = 1 µm, 4 kΩ rppd), whose current rises faster than linearly, give a curve within about 20% of its mean slope from 0.40 to 0.80 V (``vco`` at tt).

Heavy degeneration put the target at 0.44 V
   An input device of 20 µm by 1 µm over 18.7 kΩ gave vctrl at target of 0.44 V with Kvco of 1.6 GHz/V. Light degeneration centred the corners (0.448 V at ff_hot band 0 and 0.747 V at ss_cold band 1, ``vco`` at 1.08 and 1.32 V).

VCO bench found no edges after enable
   The large gate capacitance on the bias line slews slowly after enable, so the ring gave no clk_out edge within 6 ns. The VCO bench, like the loop bench, now starts with enable high and the ring and divider set by .ic (``vco`` at tt).
