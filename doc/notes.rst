Design notes
============

Runs and design failures, in the order they were met. Each figure names the run that made it and says whether it comes from the schematic (transistors with estimated wire loads) or from the extracted layout (the drawn cells' transistors with their extracted capacitance, the undrawn blocks and the top level's wire loads as schematic). Figures of the first circuit, up to the CI run below, are all from the schematic.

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

Moved corners
   The lock's ``ss_cold`` is now at 1.08 V and ``ff_hot`` at 1.32 V, the worst cases for vctrl at target (DR-14). ``signoff lock`` passed after the copy. At the moved ``ss_cold`` the loop bench's .ic on ``xpll.vctrl`` had been ignored; it now names the top-level ``vctrl``, and the bench stops on a failed operating point. With the old VCO and the schematic pump, ``ss_cold`` band 0 then converged at once and locked: preset 0.743 V, settling 28 cycles, offset −70.1 ps (−68.7 ps over cycles 70 to 85, −71.2 ps over 85 to 100), period deviation 0.052%, lock at edge 19, 0.743 mW, 1078 CPU-seconds (``signoff sim signoff/pll.toml loop --corner ss_cold --at band=0``, schematic). The offset at 1.08 V is therefore a slow-corner problem, not an ss_hot one.

VCO spread terms, before and after
   Scratch runs of the VCO with its amplifier and divider load, vctrl held at 0.60 V, band 0, schematic (a copy of ``circuits/vco.spice`` with zero-volt sources in the two inputs of the expanding mirror; not in the project). The V-to-I current is the copy of the amplifier-driven device into the mirror, the floor the copy of ibias; pin current is their sum. The rows before are from the review of the first circuit (old V-to-I, no wire loads).

   .. list-table::
      :header-rows: 1

      * - Corner, vdd
        - f at 0.60 V, before
        - V-to-I, before
        - Floor, before
        - GHz per µA, before
        - f at 0.60 V, after
        - V-to-I, after
        - Floor, after
        - GHz per µA, after
      * - ss, −40 °C, 1.08 V
        - 0.714 GHz
        - 23.2 µA
        - 6.5 µA
        - 0.0240
        - 1.096 GHz
        - 21.0 µA
        - 3.4 µA
        - 0.0449
      * - ss, 85 °C, 1.08 V
        - 0.855 GHz
        - 25.0 µA
        - 6.7 µA
        - 0.0269
        - 1.094 GHz
        - 20.7 µA
        - 3.5 µA
        - 0.0451
      * - tt, 1.08 V
        - 1.080 GHz
        - 31.0 µA
        - 6.8 µA
        - 0.0286
        - 1.342 GHz
        - 23.1 µA
        - 3.6 µA
        - 0.0503
      * - tt, 1.32 V
        - 1.289 GHz
        - 32.2 µA
        - 7.4 µA
        - 0.0326
        - 1.447 GHz
        - 18.3 µA
        - 3.9 µA
        - 0.0649
      * - ff, 85 °C, 1.08 V
        - 1.508 GHz
        - 38.7 µA
        - 7.0 µA
        - 0.0330
        - 1.632 GHz
        - 25.4 µA
        - 3.8 µA
        - 0.0559
      * - ff, 85 °C, 1.32 V
        - 1.693 GHz
        - 39.9 µA
        - 7.5 µA
        - 0.0357
        - 1.629 GHz
        - 20.2 µA
        - 4.1 µA
        - 0.0671

   The V-to-I now spreads 1.26× over corner and supply (1.72× before): it carries (vctrl − 0.28 vdd)/14.4 kΩ, with no threshold, and falls as vdd rises, which cancels the ring's supply gain (tt: 1.08× from 1.08 to 1.32 V, against 1.19× before). Its remaining spread is the rppd's process term, which runs with the ring's (bcs passives at ff_hot). The ring with its expanding mirror spreads 1.49× in GHz per µA, as before, and the whole now spreads 1.49× at a fixed vctrl (2.37× before). The ss_hot row used 1 GΩ shunts for its operating point, the others 10 GΩ.

vctrl at target, third attempt, extracted
   The third attempt changed the structure (DR-14): ``vco_amp``, a leaf amplifier closed at its ports in ``pll.spice``, drives the V-to-I device until its drain (sense) equals vctrl, against an rppd network that sets the zero-current point at 0.28 vdd. The starving mirrors, the band legs switched at their gates and the floor current from ibias stay. The VCO and the amplifier are drawn, and the current gain was centred on the extracted netlist.

   - ``signoff run signoff/vco.toml`` (extracted VCO and amplifier, each corner at its own supply, both bands): 0.498 to 0.734 V, worst 0.734 V at ss_hot band 1; SIGNOFF PASS.
   - ``signoff sim signoff/pll.toml vco --corner C`` at the four corners (extracted, both bands, both supply ends, sixteen cases): 0.463 V (ff_hot band 0, 1.08 V) to 0.734 V (ss_hot band 1, 1.08 V). Per corner: tt 0.532 to 0.579 V, ss_cold 0.583 to 0.714 V, ss_hot 0.595 to 0.734 V, ff_hot 0.463 to 0.507 V. The case ss_cold band 1 at 1.32 V first gave no figure, because the bench's 0.40 V slope run (0.44 GHz) had fewer than six clk_out edges in its length (see the design failures); after the fix it gave 0.604 V.

   Every case lies inside the 0.45 to 0.75 V aimed at. The top frequency at vctrl = vdd is 3.62 GHz at ff_hot band 1 and 1.32 V (extracted), below the divider's 4.5 GHz at ff_hot.

VCO amplifier stability
   ``signoff sim signoff/pll.toml vco_amp --corner C``, extracted VCO and amplifier, vctrl at 0.40, 0.60 and 0.80 V, at 1.08 and 1.32 V: 72.9° (tt, 1.32 V) or more at every corner after the fix below; worst per corner tt 72.9°, ss_cold 75.7°, ss_hot 76.8°, ff_hot 74.2°. The amplifier's unity-gain frequency falls to 14 MHz at vctrl = 0.40 V and 1.32 V at tt, a pole that the loop's phase margin must include; the model is not built yet.

Static phase offset: split and fix
   The review split the first circuit's offset at ss_hot (−65 and −76 ps, schematic) into a measured part, break-before-make switch drives that gave +29 and +35 ps of net up charge (DR-11), and an inferred part, the slower fb edge into the PFD (DR-13). Both causes were removed, and the pump's steering topology kept:

   - The PFD drives each switch pair make-before-break from one inverter chain through two matched NAND gates, so both on-edges come from equal inverters and the pair overlaps at both edges. ``pfd_check`` (schematic PFD with the top level's 8 fF on up to dnb) now gives overlaps of 14.7 and 19.0 ps at turn-on at tt, and 21.7 and 29.2 ps at ss_hot, with no break at either edge.
   - The divider's fb, early and late outputs come through tapered chains, so fb has an edge like the reference's; ``pump_charge`` takes fb from the divider's own output chain and carries the top level's wire loads.

   After the fix, at ss_hot (``signoff sim signoff/pll.toml pump_charge --corner ss_hot``, extracted pump and buffer): the net charge a cycle is +23.4 ps at vctrl = 0.40 V, +8.3 and +9.8 ps at 0.60 V, and −5.6 and −1.4 ps at 0.80 V (bands 0 and 1). The PFD alone, at zero phase, gives a down pulse 12.3 ps wider than the up pulse at ss_hot and 7.4 ps at tt (``pfd_check``), so the net charge falls with vctrl as the up side's headroom shrinks. The loop locks at 0.64 to 0.73 V at the slow corners, where the two nearly cancel.

   The whole loop with the drawn pump, buffer, VCO and amplifier (``signoff sim signoff/pll.toml loop --corner C --at band=B``, extracted, 4 ps step; the amplifier still had its 20 kΩ and 12 µm compensation, see the design failures):

   .. list-table::
      :header-rows: 1

      * - Corner, band
        - Preset vctrl
        - Settling
        - Offset
        - 70 to 85
        - 85 to 100
        - Period deviation
        - Power
        - CPU
      * - ss_cold, 0
        - 0.632 V
        - 30
        - +0.13 ps
        - +1.37 ps
        - −0.80 ps
        - 0.122%
        - 0.89 mW
        - 2105 s
      * - ss_cold, 1
        - 0.697 V
        - 49
        - +0.04 ps
        - +1.11 ps
        - −0.74 ps
        - 0.126%
        - 1.07 mW
        - 1780 s
      * - ss_hot, 0
        - 0.638 V
        - 32
        - +0.64 ps
        - +2.05 ps
        - −0.42 ps
        - 0.092%
        - 0.89 mW
        - 2053 s
      * - ss_hot, 1
        - 0.714 V
        - 50
        - −0.27 ps
        - +0.25 ps
        - −0.61 ps
        - 0.105%
        - 1.06 mW
        - 1660 s

   Lock rose at reference edge 19 in each. In all four runs the mean over cycles 70 to 85 lies 0.9 to 2.5 ps above the mean over 85 to 100, so a slow tail of about 2 ps is still there; the 2 ps agreement that DR-15 aims for is missed by 0.2 and 0.5 ps in band 0. Against the ±50 ps limit the offset has more than 45 ps of margin at both slow corners.

Step trial on the extracted loop
   The loop at tt and at ss_hot in band 1, extracted core with the final amplifier, every finger simulated, under three settings: A, 4 ps largest step and relative tolerance 1e-4 (the bench until then); B, 8 ps and 1e-4 (the trial DR-17 asks for); C, 8 ps and 1e-3. Runs: ``signoff sim`` of scratch configurations that add the three as benches (``benches/loop.py --max-step S --reltol R``), one run each, all at once on the 8 cores, so the CPU figures carry the same load.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt A
        - tt B
        - tt C
        - ss_hot A
        - ss_hot B
        - ss_hot C
        - A tenth of the margin
      * - settle_cycles
        - 27
        - 27
        - 28
        - 51
        - 51
        - 52
        - 4.3 (tt), 1.9 (ss_hot)
      * - phase_offset_ps
        - +3.46
        - +3.48
        - +2.95
        - −0.25
        - +0.32
        - −0.06
        - 4.7 ps
      * - phase_offset_70_85_ps
        - +4.65
        - +4.66
        - +4.10
        - +0.32
        - +1.18
        - +0.55
        -
      * - phase_offset_85_100_ps
        - +2.56
        - +2.58
        - +2.08
        - −0.64
        - −0.29
        - −0.50
        -
      * - period_deviation_pct
        - 0.0899
        - 0.0683
        - 0.0720
        - 0.1050
        - 0.1046
        - 0.1269
        - 0.14
      * - frequency_error_pct
        - 0.0022
        - 0.0022
        - 0.0021
        - 0.0018
        - 0.0023
        - 0.0018
        - 0.05
      * - power_mw
        - 1.1969
        - 1.1968
        - 1.1980
        - 1.0560
        - 1.0567
        - 1.0571
        - 0.08 mW
      * - accepted_points
        - 176,670
        - 139,830
        - 86,321
        - 164,370
        - 110,970
        - 82,007
        -
      * - cpu_s
        - 1857
        - 2051
        - 1021
        - 1618
        - 1474
        - 883
        -

   Every figure in the table moved by less than a tenth of its margin under B and under C, in both runs. B saved a third of the points but little CPU, because each longer step took more Newton iterations (the tt B run also started 23 minutes earlier, under a heavier load). C halved the CPU. The lock figures of these scratch runs could not be compared, because the lock detector did not load in them (see the design failures). C was then run with the project's configuration and merged fingers (``signoff sim signoff/pll.toml loop --corner C --at band=1``): its figures matched the table within 0.02 ps, but at tt lock rose at edge 19 and fell again at 578 ns, so ``lock_detected`` read 0, and at ss_hot lock rose only at edge 36. With a relative tolerance of 1e-3 the lock detector sees a miss that the loop does not make, so C is rejected. The tt B run, under the project's configuration, read lock at edge 19 and held it. The loop bench runs B: an 8 ps largest step with the relative tolerance of 1e-4.

   Merging the parallel fingers (below) moved no figure: the 4 ps run at tt in band 1 gave settling 27, offset +3.461 ps (+3.456 ps with every finger), period deviation 0.0905% (0.0899%), the same 176,670 points, lock at edge 19, in 991 CPU-seconds against 1857.

Loop bench CPU and the parallel fingers
   The extracted pump, buffer, VCO and amplifier hold 407 transistors, because the extractor writes each finger as a device of its own; their schematics hold about 150 instances. A loop run on the extracted core took 1660 to 2105 CPU-seconds at the slow corners (4 ps step); with only the pump and buffer drawn, tt in band 1 had taken 1877 CPU-seconds against 970 on the schematic. Three levers were tried in short runs (12 cycles at tt in band 1, extracted, ``benches/loop.py --cycles 12`` under scratch configurations): KLU in place of SPARSE saved 3.5%; ``.option bypass=1`` changed nothing (the same 17,987 points in the same time); a relative tolerance of 1e-3 in place of 1e-4 halved the points, and the step trial above adopted it. The loop bench now merges parallel fingers of the extracted netlist (same gate, bulk, model, width and length, drain and source on the same two nets) into one device with m = N and the mean junction areas on each net's side (``benches/netlist.py``, tested by ``tests/test_netlist.py``): 253 of the 407 devices go, and a preset run takes 22 s in place of 45 s. The preset frequencies at tt in band 1 agree within 0.005% with and without the merge (0.862355 against 0.862402 GHz at 0.45 V). A run with mismatch samples keeps every finger, so that each draws its own mismatch.

Steps of the vco and pump_charge benches
   Both benches were timed once and checked against their smaller step at one case, extracted. ``vco`` at ss_cold, 1.08 V, band 1: vctrl at target 0.71376 V with a 5 ps largest step and 0.71555 V with 10 ps (1.8 mV, against 86 mV of margin), and 68 against about 150 CPU-seconds a case; it keeps 10 ps. ``pump_charge`` at tt in band 1: offsets +8.70, −2.73 and −9.10 ps at 0.40, 0.60 and 0.80 V with 1 ps, and +8.83, −2.59 and −8.93 ps with 2 ps, in 220 and 119 CPU-seconds; it keeps 2 ps. Runs: ``signoff sim`` of scratch configurations holding the bench with the other step, beside ``signoff sim signoff/pll.toml BENCH`` at the same case.

Crossings
   ``make crossings`` runs each block's shortest bench once, nominal, on the extracted pump, buffer, VCO and amplifier, at the crossings that the sign-off corners leave out (``benches/crossings.toml``): slow and cold at 1.32 V (ss_cold_high), fast and cold at 1.32 V (ff_cold_high), fast MOS with wcs passives at 85 °C and 1.32 V (ff_hot_wcs), fast and hot at 1.08 V (ff_hot_low), slow MOS with bcs passives at −40 °C and 1.08 V (ss_cold_bcs), and tt with ibias at 9 and 11 µA. The pump_charge runs at 9 and 11 µA took the 2 ps step, the others 1 ps.

   .. list-table::
      :header-rows: 1

      * - Case
        - vctrl at target
        - Pump mismatch
        - Buffer margin
        - Amplifier margin
        - pump_charge worst
        - PFD skew
        - Divider up to
        - VCO top
      * - ss_cold_high
        - 0.583, 0.605 V
        - 1.05, 1.09%
        - 84.1°
        - 75.7°
        - +13.4 ps
        - −7.8 ps
        - 4.5 GHz
        - 2.75 GHz
      * - ff_cold_high
        - 0.486, 0.496 V
        - 1.16, 1.16%
        - 78.5°
        - 67.0°
        - −15.1 ps
        - −3.7 ps
        - 5 GHz
        - 3.98 GHz
      * - ff_hot_wcs
        - 0.511, 0.521 V
        - 0.92, 1.17%
        - 82.9°
        - 75.7°
        - −20.0 ps
        - −3.0 ps
        - 5 GHz
        - 3.61 GHz
      * - ff_hot_low
        - 0.464, 0.486 V
        - 1.95, 2.00%
        - 77.5°
        - 89.6°
        - −25.5 ps (missed)
        - −4.3 ps
        - 4 GHz
        - 2.49 GHz
      * - ss_cold_bcs
        - 0.619, 0.687 V
        - 0.73, 0.72%
        - 77.8°
        - 94.7°
        - +20.0 ps
        - −12.9 ps
        - 2 GHz
        - 1.59 GHz
      * - tt, ibias 9 µA
        - 0.536 to 0.584 V
        - 1.09, 1.12%
        - 80.0°
        - 71.5° or more
        - +9.8 ps
        - 
        - 
        - 3.13 GHz
      * - tt, ibias 11 µA
        - 0.529 to 0.577 V
        - 0.96, 0.97%
        - 81.1°
        - 71.5° or more
        - −10.8 ps
        - 
        - 
        - 3.13 GHz

   Two figures a cell are band 0 and band 1; vctrl at target is at the case's own supply (both supply ends at tt). The amplifier's margins at 9 and 11 µA lie between 71.5° and 96.1°. Every block works at every crossing, and the divider divides above the VCO's top frequency in each case. One row of the project's own misses: ``pump_charge_offset`` (a stretch row, ±25 ps) gives −25.2 and −25.5 ps at ff_hot_low, at vctrl = 0.80 V, where the up side's net charge falls short; the loop would lock at 0.46 to 0.49 V at that crossing, and at 0.40 V, the bench's point nearest to that, it gives −4.0 and −2.8 ps. The case is listed in ``signoff/pending``.

Pump charge at fast and hot, 1.08 V: three attempts
   The ``pump_charge`` deck was run again at ff_hot_low in band 0 with 0 V probes in series with the out-side switches and their half-size dummies (scratch copies of the deck and the pump, schematic pump, merged fingers). The up switch delivered 4.28, 4.24 and 3.99 fC in the window at vctrl = 0.40, 0.60 and 0.80 V, and the down switch 4.05, 4.34 and 4.39 fC, while the pump's DC mismatch over the same range is under 2%. Each switch's channel and overlap charge takes part of its own pulse, and it follows the switch's overdrive: the PMOS switch's grows and the NMOS switch's shrinks as vctrl rises, so the net charge falls by about 30 ps (as an offset at the nominal 25 µA) from 0.40 to 0.80 V at every corner. The corners add their own spread on top (+23.4 ps at ss_hot and 0.40 V, −19.8 ps at ff_hot and 0.80 V in the last CI run, extracted), and together they fill the ±25 ps window. The extracted pump at that crossing gives −25.1 ps with merged fingers (``signoff sim benches/crossings.toml pump_charge --corner ff_hot_low --at vdd=1.08 --at band=0 --samples 0``), and the schematic pump −26.5 ps. Three changes of the switch sizes were tried on the schematic pump, each at ff_hot_low and at ss_hot in band 0, worst of the three vctrl points:

   1. NMOS switches 4 µm and their dummies 2 µm (from 2 and 1 µm): +41.4, +23.7 and +7.0 ps at ff_hot_low (the down charge fell to 3.06 to 3.57 fC). Not run at ss_hot, because it already moved every figure up by about 30 ps.
   2. PMOS switches 1 µm and their dummies 0.5 µm: +13.2, −0.2 and −9.8 ps at ff_hot_low, but +38.4, +19.3 and +0.2 ps at ss_hot against +30.5, +12.8 and −2.6 ps for the schematic pump there.
   3. Both pairs halved (1 µm switches, 0.5 µm dummies): −5.4, −14.6 and −23.2 ps at ff_hot_low, and +25.3, +11.6 and −8.9 ps at ss_hot. The slope over vctrl stayed at about 30 ps.

   Sizing moves the whole band of figures up or down but leaves the slope over vctrl, and the best of the three (the third) only trades the miss at ff_hot_low for one at ss_hot. Taking the slope out needs a change of the pump's topology (for example switches at the sources of the mirrors, out of the output's path), which was not tried. The drawn pump is unchanged, the row stays in ``signoff/pending`` with its best figure on the drawn pump (−25.1 ps), and the trials were scratch copies that are not in the project.

CI run on the extracted core
   One whole ``.ci/run`` in a fresh clone (``/tmp/ci.DM8y``) with an empty HOME, at the commit that set the loop's 8 ps step, took 60.6 minutes of wall time and 206.5 CPU-minutes (205.3 user, 1.2 system) on 8 cores, over the 40 minutes and 200 CPU-minutes that CI must keep to, and over the 35 minutes and 160 CPU-minutes aimed at. It ended in SIGNOFF FAIL. The measurement, finger-merge, rules and logic tests passed, the rules script found the four drawn cells clean, and ``signoff run signoff/charge_pump.toml`` passed with its three planted faults caught. In ``signoff run signoff/pll.toml`` every loop run gave no figure: ngspice lowercased the d_cosim path to the lock detector, the clone's folder held capitals, and the bench stopped on "Unable to open input file", as it now should (the path is now relative to the run folder). The ff_hot band 0 loop had written nothing when the bench's 60-minute limit ended it; the other seven loop runs took 14 to 23 minutes of wall time each. ``make test`` stopped there, so ``signoff/pump_buffer.toml`` and ``signoff/vco.toml`` did not run in it. The rows that ran, all on the extracted cells: vctrl at target 0.464 to 0.736 V in 16 cases; pump mismatch 2.73% worst of 320 samples; buffer margin 77.4° worst; amplifier margin 72.9° worst; ``pump_charge_offset`` −19.8 to +23.5 ps; phase noise −83.5 dBc/Hz at tt (stretch, −77.4 at ff_hot). No later whole CI run was made.

Loop with the settings of that time, after the CI run
   ``signoff sim signoff/pll.toml loop --corner C --at band=B`` (extracted, merged fingers, 8 ps step, relative tolerance 1e-4), one run at a time beside at most one other: tt band 1 in a folder with capitals (``--out build/runs/CapCheck``): settling 27, offset +3.53 ps (+4.73 and +2.63 ps over the half windows), period deviation 0.072%, lock at edge 19, 1.197 mW, 1148 CPU-seconds; ss_hot band 1: settling 51, offset +0.38 ps, period deviation 0.106%, lock at edge 19, 770 CPU-seconds; ff_hot band 0, the run that passed its limit in CI: settling 14, offset +5.94 ps, period deviation 0.046%, lock at edge 19, 1.27 mW, 1453 CPU-seconds and about 28 minutes of wall time. The ff_hot band 0 loop is the longest, and under the CI run's full load it did not finish in the bench's 60 minutes. The loop was not run with the final settings at tt band 0, ss_cold or ff_hot band 1, and the eight-sample mismatch run (``make loop-mismatch``) was started and stopped unfinished to free the cores, so the spread of the offset over mismatch is not measured yet.

Loop without bridges in its run, and shorter presets
   ngspice prints "Reducing trtol to 1 for xspice 'A' devices" when a deck holds any XSPICE device: the loop run, which held the lock detector's bridges and d_cosim, ran with a truncation-error tolerance of 1 in place of 7. A 60 ns piece of the ff_hot band 0 loop deck (extracted, merged fingers) took 13,948 accepted and 5,104 rejected time points and 102 s with the bridges and the detector, the same with one bridge alone on the detector's enable, and 8,750 and 1,536 points and 64 s with none; method=trap gave 10,857 points with the bridges, KLU in place of SPARSE changed nothing, and a 16 ps largest step gave as many points as 8 ps. The loop run now holds no XSPICE device (it keeps the detector's 2 fF input loads), and the lock detector runs in d_cosim afterwards, in a deck of its own, fed by a d_source with each crossing of vdd/2 by ref, fb, early and late in the loop run, linearly interpolated (``measure.logic_events``, tested in ``tests/test_measure.py``). The detector drives nothing in the loop, so the loop's waveforms are those it would have had. The preset runs now last 11 ns at an 8 ps largest step and take the frequency over 4 to 11 ns: in the earlier preset runs at tt, ff_hot and ss_hot that window lay within 2.4e-4 of the frequency over 6 to 16 ns, against the search's 5e-4, and a preset run takes 14 s in place of 26 s.

   Runs: ``signoff sim signoff/pll.toml loop --corner C --at band=1``, extracted, 8 ps, relative tolerance 1e-4, two or four at a time on the 8 cores. "Bridges" is the step trial's B above; "no bridges" kept the 16 ns presets; "no bridges, 11 ns presets" is the bench as it now stands. The ss_hot runs of both new settings first stopped on the detector run (see the design failures); their lock figures come from the detector run repeated on the same loop waveforms after the fix.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, bridges
        - tt, no bridges
        - tt, no bridges, 11 ns presets
        - ss_hot, bridges
        - ss_hot, no bridges
        - ss_hot, no bridges, 11 ns presets
        - A tenth of the margin
      * - settle_cycles
        - 27
        - 28
        - 26
        - 51
        - 51
        - 51
        - 4.3 (tt), 1.9 (ss_hot)
      * - phase_offset_ps
        - +3.48
        - +2.95
        - +2.80
        - +0.32
        - −0.04
        - +0.35
        - 4.7 ps
      * - phase_offset_70_85_ps
        - +4.66
        - +4.13
        - +3.91
        - +1.18
        - +0.62
        - +1.09
        -
      * - phase_offset_85_100_ps
        - +2.58
        - +2.04
        - +1.95
        - −0.29
        - −0.51
        - −0.18
        -
      * - period_deviation_pct
        - 0.0683
        - 0.0672
        - 0.0675
        - 0.1046
        - 0.1320
        - 0.1313
        - 0.14
      * - frequency_error_pct
        - 0.0022
        - 0.0021
        - 0.0019
        - 0.0023
        - 0.0019
        - 0.0021
        - 0.05
      * - power_mw
        - 1.1968
        - 1.1978
        - 1.1978
        - 1.0567
        - 1.0571
        - 1.0571
        - 0.08 mW
      * - lock_rise_edge
        - not read
        - 19
        - 19
        - not read
        - 35
        - 19
        -
      * - accepted_points
        - 139,830
        - 89,402
        - 89,423
        - 110,970
        - 82,804
        - 82,825
        -
      * - cpu_s (loop run alone)
        - 2051
        - 629
        - 624
        - 1474
        - not printed
        - not printed
        -

   Every figure moved by less than a tenth of its margin. The 8 ps largest step now binds (the median step of the piece above was 8.0 ps against 3.5 ps with the bridges), and the figures stay within a tenth of their margins of the 4 ps runs of the step trial too, so the loop keeps 8 ps. Lock rose at edge 35 in the ss_hot run with the 16 ns presets: there the loop started 5.2 ps from phase (1.4 ps with the 11 ns presets), and its acquisition swing put the reference edges 14 to 17 outside the early-to-late window (checked on the loop waveforms by sampling early and late at each reference edge), so the detector counted again from edge 18; it held lock to the end. Lock at the end is the row; the edge at which lock first rises is a figure with no row.

Tolerance trial without bridges
   The step trial above rejected a relative tolerance of 1e-3 because the lock detector, then in the loop run, saw a miss that the loop did not make. With the detector fed from the loop run's waveforms, the trial was run again: ``signoff sim`` of a scratch configuration holding the loop bench with ``--reltol 1e-3``, at tt and at ss_hot in band 1, extracted, 8 ps, two runs at once. Against the bench at 1e-4 (the last column pair of the table above): tt settling 26 (26), offset +3.05 ps (+2.80), +4.07 and +2.28 ps over the half windows (+3.91 and +1.95), period deviation 0.0851% (0.0675%), frequency error 0.0018%, power 1.198 mW, lock at edge 19 and held, 81,906 points, 474 CPU-seconds (624); ss_hot settling 51 (51), offset +0.21 ps (+0.35), +0.85 and −0.25 ps, period deviation 0.1236% (0.1313%), lock at edge 19 and held, 81,951 points, 446 CPU-seconds. Every figure moved by less than a tenth of its margin, the early-to-late window held every reference edge of both runs (sampled on the waveforms), and the phase error after cycle 40 stayed within 33 ps at tt and 268 ps at ss_hot, inside the window's 800 ps. The loop bench now runs at 1e-3; the other benches keep 1e-4 from ``[spice]``. The mismatch run below was made at 1e-4.

Benches run with merged fingers
   The ``vco`` and ``pump_charge`` decks now run through ``benches/merged.py``, which puts the run's corner header and netlist in place of the deck's includes of the cells that the netlist holds, merges the drawn cells' parallel fingers as the loop bench does (every finger stays in a mismatch sample), and runs the deck as it is (tested by ``tests/test_merged.py``). ``vco`` at tt, four cases: vctrl at target 0.543945, 0.532495, 0.580236 and 0.550168 V against 0.543938, 0.532478, 0.580229 and 0.550158 V with every finger, in 218 CPU-seconds against 350; at ss_cold in band 1, 0.71553 V (0.71555 V in the bench's step check). ``pump_charge`` at tt: offsets +5.28, −4.65 and −9.45 ps (band 0) and +8.78, −2.61 and −8.94 ps (band 1) against +5.32, −4.64, −9.44 and +8.83, −2.59, −8.93 ps, in 180 CPU-seconds against 288. Runs: ``signoff sim signoff/pll.toml BENCH --corner tt`` and ``signoff sim signoff/vco.toml vco --corner ss_cold``, two or four at a time; a run at ibias 9 µA checked that the run's parameters reach the deck (``.param ibias_ua=9.0`` after the deck's own, vctrl at target 0.5337 V at tt, band 0, 1.2 V). The crossings above were run before this change, with every finger, and were not run again.

Loop with mismatch
   ``make loop-mismatch`` (``signoff sim signoff/pll.toml loop --corner tt --at band=1 --samples 8``, seed 1, extracted, every finger kept in the samples, the bench as it stands after the change above), 37 minutes of wall time on the 8 cores for the nominal run and the eight samples. Static phase offset: nominal +2.80 ps; samples +1.66, +4.94, +0.68, −11.96, −7.28, −3.27, +2.81 and −2.23 ps, a mean of −1.83 ps and a standard deviation of 5.6 ps, so the worst sample leaves 38 ps of the ±50 ps. Settling 22 to 28 cycles (nominal 26), period deviation 0.067 to 0.080%, frequency error at most 0.0025%, power 1.181 to 1.208 mW, and lock rose at edge 19 and held in every sample. A sample took 1299 to 1334 CPU-seconds with every finger, against 686 for the nominal run with merged fingers.

CI runs after the loop changes
   Two whole ``.ci/run`` runs in fresh clones with an empty HOME, each alone on the 8 cores but for the last eight minutes of the mismatch run beside the first.

   - At the commit that moved the detector out of the loop run and shortened the presets (relative tolerance 1e-4, ``vco`` and ``pump_charge`` with every finger): 28.5 minutes of wall time and 212.2 CPU-minutes (211.2 user, 1.1 system), exit code 0, every row on transistors met, over the 200 CPU-minutes that CI must keep to. The eight loop runs took 701 to 1084 CPU-seconds each under the full load, against 624 for tt in band 1 alone.
   - At the commit that set the loop's tolerance to 1e-3 and ran ``vco`` and ``pump_charge`` with merged fingers (the last CI run before the model): 17.7 minutes of wall time and 134.1 CPU-minutes (133.3 user, 0.8 system), exit code 0. ``signoff/charge_pump.toml`` (its three planted faults caught), ``signoff/pump_buffer.toml`` and ``signoff/vco.toml`` end in SIGNOFF PASS, ``signoff/pll.toml`` in SIGNOFF OPEN with 13 of 23 rows met and the ten model, logic and flow rows open, as ``signoff/pending`` lists them. The loop runs took 484 to 627 CPU-seconds each; every one read lock at edge 19 and held it. Loop figures, extracted, bands 0 and 1: settling 19 and 26 at tt, 13 to 32 and 18 to 51 over the four corners; static phase offset +2.68 and +3.05 ps at tt, −0.13 to +5.24 ps and +0.21 to +3.15 ps over the corners; period deviation 0.051 to 0.120% and 0.072 to 0.177%; frequency error at most 0.0043%; power 1.198 mW at tt in band 1. The other rows: vctrl at target 0.464 to 0.736 V over the 16 cases (``signoff/vco.toml``: 0.498 to 0.736 V at each corner's own supply); pump mismatch 2.73% worst of 320 samples; buffer margin 77.4° worst; amplifier margin 72.9° worst; ``pump_charge_offset`` −19.8 to +23.5 ps; phase noise −83.5 dBc/Hz at tt and −77.4 at ff_hot (stretch, missed). The commits after it change only the README, the notes and the design review.

CI runs with the model, logic and flow
   Three whole ``.ci/run`` runs in fresh clones with an empty HOME, each alone on the 8 cores.

   - At commit 9e40543: 23.5 minutes of wall time and 165.7 CPU-minutes, exit code 2. ``signoff/charge_pump.toml`` passed; ``signoff/pll.toml`` met all 23 rows and both agreement goals (10.5% and 7.7%) and caught ``fb_activity_dropped``, but ended in SIGNOFF FAIL on the ``c1_tenth`` fault (see the design failures), so ``signoff/pump_buffer.toml`` and ``signoff/vco.toml`` did not run.
   - At commit 5c05d3d: 27.0 minutes of wall time and 190.7 CPU-minutes (188.9 user, 1.8 system), exit code 0. All four configurations end in SIGNOFF PASS, with every planted fault caught. The eight loop runs took 615 to 800 CPU-seconds each under the full load. The ``model`` bench took 63 to 91 CPU-seconds a run, 10.4 CPU-minutes for its eight runs, and the ``c1_tenth`` fault's eight model runs 66 to 84 CPU-seconds each, 10.4 CPU-minutes, with phase margins of 9.6 to 14.9°; both faults of ``signoff/pll.toml`` took 164 s of wall time. Model figures: settling 21 and 28 cycles at tt, lock time 0.836 to 1.324 µs in band 0 and 0.963 to 1.642 µs in band 1, phase margin 54.2 to 62.6° and 58.6 to 62.7°. ``logic``: 11 checks, no failure, no unknown output in 5711 reset checks. ``flow``: setup slack 3.82 ns (slow), hold slack 0.122 ns (fast), no routing violation. Every loop figure equals that of the previous CI run.
   - At commit 7eaeed9 (the last CI run before the VCO's rails and output chain were redrawn), after the loop and model benches came to share one function for the run's settings and the finger merge: 25.7 minutes of wall time and 175.4 CPU-minutes (173.7 user, 1.7 system), exit code 0, all four configurations in SIGNOFF PASS with every planted fault caught, and every value of ``spec/values.csv`` equal to that of the run before. The loop runs took 493 to 640 CPU-seconds each, the ``model`` bench 58 to 77 CPU-seconds a run (9.1 CPU-minutes in all), the ``c1_tenth`` fault's eight model runs 12.2 CPU-minutes, and both faults of ``signoff/pll.toml`` 194 s of wall time. The datasheet was generated from this run's values; the commits after it change only the README, the notes, the design review and the datasheet.

Real-number model
   ``model/pll_model.sv`` steps the loop at 1 ps: the PFD sets up on ref's rising edge and dn on fb's, and clears both ``reset_pulse`` after both are high; the pump takes its up and down currents from tables over vctrl; the filter charge is integrated and the split across R updated exactly for a current held over one step; the VCO is a phase integrator on the tuning table that clocks a Johnson divider (fb = q1, early = q0, late = q2), with edge times interpolated inside the step. It stops with an error when vctrl leaves its tables. The ``model`` bench (``benches/model.py``) simulates, at its own corner and band, on the extracted VCO, amplifier, pump and buffer with merged fingers: the tuning curve with the divider and the 50 fF load at 13 vctrl points from 0 V to vdd, the up and down currents with vctrl held from 0 V to vdd, R, C1 and C2 fitted from an .ac run of ``loop_filter``, and the PFD's pulses with ref and fb aligned and apart, loaded by the pump. It writes ``model_params.txt`` in its run folder and runs the model in Verilator twice: from the same preset as the transistor loop (vctrl and C1 at 98% of the target, first ref edge on the first fb edge, 100 cycles) and from enable with the filter discharged (4 µs). Settling and lock time come from ``measure.settle_cycles`` on the model's edges, the phase margin from L(s) with Kvco the slope of the tuning table at the target and Icp the mean of up and down there. A run takes 62 to 82 CPU-seconds, 35 of them in the tuning runs. ``tests/test_model.py`` (``make model-test``) checks the phase margin and crossover against closed forms, the filter fit on an exact admittance, the tuning slope, the model in both simulators against the second-order closed form (peak phase error and its time within 5%, ringing frequency within 3%), and that a vctrl off its table, a garbled or short table, a missing value and a missing file stop the model.

   Agreement with the transistors at tt (19 and 26 cycles from the loop, extracted, CI run at 7eaeed9), two attempts:

   1. The PFD as reset pulse alone: 24 and 33 cycles, 26% and 27% off. Compared cycle by cycle with a transistor loop at tt in band 1 (a run folder of ``make loop-mismatch``), the model's phase error peaked at 396 ps against 351 ps, so the transistor pump moved more charge early on. The PFD and pump alone at tt in band 1, with fb 100 and 300 ps after and before ref, gave a net charge a cycle larger than Icp·φ by about 32 ps of current: the earlier input's pulse lasts φ plus about 101 ps, while the later input's pulse is a runt whose complementary drive never completes its swing.
   2. That runt in the model, as measured by the bench at its corner: the later pulse delivers ``late_cut`` less on-time than the reset pulse, growing linearly with the inputs' separation up to ``late_span``, both read from the net charge with the pump at the lock vctrl at ±300 and ±30 ps (30.1 ps in band 0, 32.5 ps in band 1 at tt). 21 and 28 cycles, 10.5% and 7.7% off. Before that measurement existed, a scratch copy with a guessed cut of 50 ps gave 26 cycles in band 1; it was not kept.

   Runs of the second model (``signoff sim signoff/pll.toml model --corner C --at band=B``):

   .. list-table::
      :header-rows: 1

      * - Corner, band
        - Settling
        - Lock time
        - Phase margin
        - Kvco, Icp
      * - tt, 0
        - 21
        - 1.012 µs
        - 58.9°
        - 3.16 GHz/V, 27.3 µA
      * - tt, 1
        - 28
        - 1.206 µs
        - 61.9°
        - 3.51 GHz/V, 21.9 µA
      * - ss_cold, 0
        - 33
        - 1.324 µs
        - 62.5°
        - 1.75 GHz/V
      * - ss_hot, 1
        - 53
        - 1.642 µs
        - 60.9°
        - 1.21 GHz/V
      * - ff_hot, 0
        - 14
        - 0.836 µs
        - 54.2°
        - 4.64 GHz/V

   At ss_hot the slope is that of the 0.7 to 0.8 V segment of the table, where the curve bends, so Kvco is coarse there. ``model_sweep`` at tt: Icp·Kvco × 0.75 gives 25 and 34 cycles, 1.236 and 1.488 µs, 61.0° and 62.8° (bands 0 and 1); × 1.25 gives 17 and 24 cycles, 0.884 and 1.034 µs, 55.8° and 60.0°. With ref 1 ns after fb the model settles in 26 and 34 cycles, with ref 1 ns before fb in 13 and 18. With the ``c1_tenth`` patch on a scratch copy, the bench fitted C1 at 2.82 pF and gave 12.7° at tt in band 0, so the fault fails ``phase_margin``.

Loop from enable, extracted
   ``make startup`` (the loop from enable with the filter discharged, tt, band 0, 3 µs, extracted core with merged fingers, relative tolerance 1e-3) settled 1.060 µs after enable, and the lock detector rose 0.988 µs after it; vctrl ended at 0.5294 V, in 379,511 points and 2666 CPU-seconds. The first circuit's schematic had settled 1.156 µs after enable. The model gives 1.012 µs at tt in band 0, 4.5% short of the transistors.

Lock detector around the model, and its reset test
   ``tests/lock_detect_model_tb.sv`` runs the model with the parameters of a tt band 0 model run (``tests/cases/model_tt_band0.txt``, generated by the bench) into ``rtl/lock_detect.sv`` in Verilator. Lock stayed low through the 73 reference edges of the slew from a discharged filter, rose at reference edge 119, exactly the 16th consecutive edge with fb in the window plus the two synchroniser edges, fell at edge 152 after a phase step of 2500 ps as predicted, and fell by the 4th fb rise (41.6 ns) after the reference stopped; with the divider's outputs frozen (early 1, late 0, fb held) it never rose. 11 checks, no failure. The model moves fb, early and late on its 1 ps grid, so the testbench puts the reference edges half a picosecond off that grid and no input of the detector changes at a reference edge; Icarus then gave the same 11 passes as Verilator (63 s against 1.3 s). ``tests/lock_detect_reset_tb.sv`` in Icarus drops enable 5700 times from states reached by locking, locked, missing, stopped-reference and stalled-divider sequences and at time 0 with every register unknown: 5711 checks, no unknown output and no failure, every count and flag reached. Three scratch mutants of the detector were tried on it: lock not reset (1700 failures), enable left out of the reference-domain reset (1764), and the stall flag reset to x (no failure, because an unknown stall flag never reaches lock). The ``logic`` bench counts the reset test's failed checks other than unknown outputs among its failures. With the ``fb_activity_dropped`` patch on a scratch copy, lock rose at edge 18 with the divider stalled, and two checks failed.

Flow of the lock detector
   ``benches/flow.py`` runs the kit's stock OpenROAD flow on ``lock_detect`` (``flow/config.mk``, ``flow/lock_detect.sdc``: ref_clk and fb at 156.25 MHz, asynchronous, early, late and enable constrained against ref_clk), stops after detailed routing and filling, before the flow's LVS, and reads each corner's slack in its own OpenROAD session with a 5% derate. ``signoff sim signoff/pll.toml flow --corner tt``: setup slack 3.82 ns at the slow corner (4.57 ns at the fast), hold slack 0.122 ns at the fast corner (0.297 ns at the slow), no routing violation, 69 s of wall time. Earlier configurations of the flow left 27, then 5 routing violations. Because the clocks are asynchronous, the release of enable into the fb-domain registers is not timed. Every register there takes its reset value at the first edge after release, except the synchronisers' first stages and the two toggle flip-flops, so that release is safe.

Datasheet
   ``doc/datasheet.py`` writes ``doc/datasheet.md`` from a run's ``spec/values.csv`` and the analog configurations' reports. It labels each figure by its row: model for the model's rows, extracted where every analog block of the row's bench (charge_pump, pump_buffer, vco, vco_amp) is drawn, schematic otherwise, and says once that the PFD, divider and filter are never drawn. The logic and flow rows read "RTL testbench" and "routed lock detector". A row with no value fails the generator unless ``signoff/pending`` lists it. ``make plots`` makes ``doc/vco_tuning.png`` (the model bench's tuning tables at every corner), ``doc/lock_transient.png`` (a loop run at tt in band 0, extracted) and ``doc/drawn_core.png``.

VCO supply rails
   The first drawn VCO fed every stage through 0.3 µm Metal3 drops and Metal4 buses with single-cut via stacks, and its output buffer hung on the same buses. Its supplies are now a Metal5 strap for vss and a TopMetal1 strap for vdd over the ring, each with one pin at its middle. Via arrays of two to four columns land on every stage's Metal2 rail, with a Metal5 strip and a row of TopVia1 along each vdd rail. The bias block is fed by a 5 µm Metal5 feed and a TopMetal1 feed from the pins' point of each strap, so the diodes that set pgate and ngate take their supplies from the same point as the 25 legs they set, and the output buffer reaches the pins on wires of its own. Stacks are placed only where their pads keep 0.3 µm from every other net on Metal3 to TopMetal1 (``layout/core.py``, ``supply_rails``). No decoupling was added: with the drop at the legs under 1 mV at peak it had nothing left to mend.

   Rail drop on the resistance-and-capacitance extraction at tt in band 1, with vctrl at each layout's own lock point (0.678 V before, 0.565 V after), from a scratch deck on each run's extracted netlist that was not kept: the pin against the extracted source pieces of all 25 legs of each polarity and against the bias diodes' sources, averaged from 4 to 14 ns, peak of the worst leg. The after figures are from the rails alone (commit 0821514), before the output chain and the copy ratio below.

   .. list-table::
      :header-rows: 1

      * - Node against its pin
        - Before, mean / peak
        - After, mean / peak
      * - vdd at the PMOS legs
        - 30.5 / 92.3 mV
        - 0.16 / 0.85 mV
      * - vss at the NMOS legs
        - 34.7 / 102.1 mV
        - 0.18 / 0.85 mV
      * - vdd at xmp_diode and xmp_ncopy
        - 6.3 / 13.2 mV
        - 0.53 / 0.55 mV
      * - vss at xmn_diode
        - 6.6 / 13.0 mV
        - 0.90 / 0.98 mV

   The difference between the legs and the diodes fell from 24 and 28 mV to under 1 mV. ``signoff/vco_rc.toml`` holds the check as a row: vctrl at target in band 1 on the VCO and its amplifier extracted with ``parasitics = "rc"``, at tt, ss_cold, ss_hot and ff_hot at each corner's own supply. Its netlist holds about 1290 resistors, and the finger merge removes nothing from it (every finger lands on its own piece of a rail), so one case of the whole ``vco`` deck took 207 to 348 CPU-seconds. The configuration runs only the deck's target search (``curve = 0``: the 0.60 and 0.80 V runs and 20 mV either side of the target) with KLU and a relative tolerance of 1e-3, which took a case at ss_hot from 103 to 43 CPU-seconds with vctrl at target 0.3 mV from the run at 1e-4 with the default solver, and 50 CPU-seconds at ff_hot. vctrl at target in band 1, extracted, at the final design (``signoff run signoff/vco.toml`` and ``signoff sim signoff/vco_rc.toml vco --corner tt,ss_cold,ss_hot,ff_hot --at band=1 --at curve=0``):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Capacitance only
        - Resistance and capacitance
        - Difference
      * - tt
        - 0.5477 V
        - 0.5492 V
        - +1.5 mV
      * - ss_cold
        - 0.7102 V
        - 0.7214 V
        - +11.2 mV
      * - ss_hot
        - 0.7322 V
        - 0.7426 V
        - +10.4 mV
      * - ff_hot
        - 0.5027 V
        - 0.5034 V
        - +0.7 mV

   Before the rails, the same two extractions gave 0.736 and 0.963 V at ss_hot, and the resistance extraction 0.678 V at tt.

VCO output chain
   On the first drawn chain every ring node drove a 0.6/0.3 µm inverter, and stage 5's drove buf1: about 7.4 fF of wire, 2.9 fF of it to buf2, which switches the other way, and the gate of the buffer's 1.5/0.75 µm inverter. In mismatch samples at ss_cold the ring nodes themselves sat at 50.1 to 50.9% duty, while buf1 moved it by +6.2% in one sample and −1.6% in another, and buf2 added about 2% more; near 1.44 GHz buf1's narrowed pulse no longer brought tap to ground and the divider stopped. A larger inverter on the ring nodes was ruled out, because 1.5 fF more on each ring node had moved vctrl at target by +83 to +123 mV in the first circuit's review. Every stage now carries a second inverter (1.5/0.75 µm) on the output of its ring-node inverter, inside the stage cell, so the five ring nodes keep the same load and each first inverter drives about 4 fF. The buffer's first inverter is 3/1.8 µm and the tap driver 6/3 µm. The design failures below give the sizing steps.

   ``vco_output`` bench, band 1, extracted VCO with the divider and the top level's loads, 8 fixed-seed samples at ss_cold and ss_hot (``signoff sim signoff/pll.toml vco_output --corner ss_cold,ss_hot --at band=1 --samples 8``), the bench as it now stands on each design:

   .. list-table::
      :header-rows: 1

      * - Case
        - 8 fb / clk_out at vctrl = vdd
        - Duty cycle at the lock frequency
      * - Before, ss_cold, nominal and 8 samples
        - 0 in samples 1, 2 and 7 (no clk_out edge at vdd in two, no fb edge in one), 0.9976 to 0.99999 in the rest, 0.9988 nominal
        - 42.56 to 53.28%, 50.89% nominal
      * - Before, ss_hot
        - 0 in sample 2 (no fb edge), 0.9990 to 1.00004 in the rest, 0.9995 nominal
        - 42.19 to 52.70%, 50.21% nominal
      * - After, ss_cold (the chain and the rails, before the copy ratio)
        - 0.9998 to 1.0001
        - 47.65 to 51.26%, 49.26% nominal
      * - After, ss_hot (the same)
        - 1.0000 to 1.0001
        - 47.78 to 51.01%, 49.22% nominal

   The CI run below gives the final design. The chain costs 61 to 67 µA more VCO current (about 11%, measured by the ``vco`` bench at the target), and the loop's power at tt in band 1 rose from 1.198 to 1.296 mW (``signoff sim signoff/pll.toml loop --corner tt --at band=1``, settling 26 cycles, offset +3.23 ps, period deviation 0.094%, lock at edge 19). No duty-cycle-restoring stage was needed.

vco_output bench
   ``benches/vco_output.py`` runs one ngspice deck with the VCO, its amplifier and the divider as ``pll.spice`` wires them, the top level's wire loads (20 fF on vctrl, 15 fF on nbias, 4 fF on drive and sense, 6 fF on tap, 12 fF on fb) and 50 fF on clk_out, and reads only clk_out, fb and vctrl, so it needs no inner net of the drawn VCO. Each level starts from the operating point at its vctrl, where the bias has settled and the odd ring sits at its metastable point, and a dip of enable to 0.45 vdd (40 ps down, 40 ps up, through 200 Ω) kicks the ring into oscillation. The first run holds vctrl at vdd for 3.25 fb periods of the target after 3.5 ns and gives ``fb_ratio``, 8 times fb's frequency over clk_out's over the same window, or 0 when fb has fewer than two edges there. A secant search from 0.6 V then finds the vctrl at which clk_out runs within 0.5% of the target, and ``duty_pct`` is the mean high time over the mean period of clk_out's whole periods over 8.5 target periods after 3.5 ns, at vdd/2. A missing edge is named (for example "no clk_out edges at vctrl = vdd") and its figure printed as 0, so that a stopped divider fails its row. The figures come from ``measure.edge_frequency``, ``measure.divided_ratio`` and ``measure.duty_cycle`` (``tests/test_measure.py``: 40% and 60% duty, ratios of 1, 2 and 0.5, no fb edge, no clock edge) and the readout from ``tests/test_vco_output.py`` (a good run, a stopped divider, a dead ring, no lock point, a lock window off the target, missing, unfinished and garbled logs and tables). At ss_hot, nominal, the final design gives a duty cycle of 49.208% at a 20 ps step and reltol 1e-3, 49.212% at 10 ps and 49.192% at 1e-4, and ``fb_ratio`` 1.0000 in all three. A nominal run takes 17 to 28 CPU-seconds with merged fingers, and a mismatch sample 25 to 37.

   Wire resistance, checked once: with ``vco`` and ``vco_amp`` extracted with ``parasitics = "rc"`` in a scratch copy of ``signoff/pll.toml`` (not kept), the nominal ``vco_output`` runs in band 1 gave duty cycles of 49.35, 49.26, 49.19 and 49.71% at tt, ss_cold, ss_hot and ff_hot, within 0.06 points of the capacitance extraction, and ``fb_ratio`` 0.9998 to 1.0000, with tops 2 to 4% lower (1.477 GHz at ss_hot). Each run took 94 to 151 CPU-seconds. No sample was run with resistance; the samples' duty cycles lie 3.4 points or more inside the limits.

   The top that the bench reads is 1 to 3% below the ``vco`` bench's (1.506 against 1.522 GHz at ss_hot), because the dip leaves the bias a little off its point; it still lies above the 1.44 GHz at which the first chain stopped.

vctrl at target after the rails and the chain
   With the rails drawn, vctrl at target on the capacitance extraction rose from 0.736 to 0.762 V at ss_hot in band 1, and with the new chain as well it was 0.759 V; over eight mismatch samples the ``vco_output`` bench then found the lock point at up to 0.797 V at ss_hot. The V-to-I copy (``xmp_vi_copy``) went from 14 to 15 µm, a ratio of 1.25 for 1.17, which lowers vctrl at target by about 7% of its span above 0.28 vdd: ``signoff run signoff/vco.toml`` now gives 0.494 to 0.732 V at each corner's own supply (0.503 to 0.759 V before the change), and 0.460 V at ff_hot in band 0 at 1.08 V, the lowest of the 16 cases. The model's phase margin at ff_hot in band 0 went from 54.2° to 53.7° with Kvco from 4.64 to 4.78 GHz/V (``signoff sim signoff/pll.toml model --corner ff_hot --at band=0``).

Planted fault in the output chain
   ``tests/faults/stage_buffer_on_nsrc.patch`` wires the source of every stage's second inverter's NMOS to the stage's starved source node instead of vss, in the schematic and in the layout alike, so DRC and LVS still pass. Its falling edge is then set by the starving legs. On a scratch copy with the patch and ``make -B layout``, ``vco_output`` gave a duty cycle of 43.57% at tt and 41.06% at ff_hot in band 1 (fb_ratio 1.0001 and 1.0000), so ``clk_duty_nominal`` fails with a figure, and the fault reruns only two short runs.

CI runs with the rails and the output chain
   Three whole ``.ci/run`` runs in fresh clones with an empty HOME, each alone on the 8 cores.

   - At commit c83c5a6: 30.0 minutes of wall time and 191.2 CPU-minutes (189.6 user, 1.6 system), exit code 2. All five configurations end in SIGNOFF PASS, with every planted fault caught, but ``make datasheet-check`` stopped on the new rows that are not run at tt (see the design failures).
   - At commit 2701308: 29.9 minutes of wall time and 190.0 CPU-minutes (188.4 user, 1.6 system), exit code 0, every configuration in SIGNOFF PASS with every planted fault caught, and every value of ``spec/values.csv`` equal to that of the run before. The generator's choice of configuration for a cell's area changed after it (below).
   - At commit a861387 (the last CI run): 29.0 minutes of wall time and 185.2 CPU-minutes (183.7 user, 1.6 system), exit code 0, every configuration in SIGNOFF PASS with every planted fault caught, and every value equal to that of the two runs before. The datasheet was generated from this run's values (copied to ``build/signoff`` so that the datasheet names no temporary folder); the commits after it change only the README, the notes and the datasheet.

   What this work added to a CI run, from the first run's logs: the 18 ``vco_output`` runs 445 CPU-seconds (18 to 28 each), the ``stage_buffer_on_nsrc`` fault's two runs 46 CPU-seconds and its layout build, ``signoff/vco_rc.toml`` 44 s of wall time for its four cases on four cores, the ``vco`` deck's longer run at vdd (14 ns against 6 ns) about 3 CPU-seconds in each of its 24 cases, and the larger VCO in the eight loop runs, which took 535 to 703 CPU-seconds each against 493 to 640 at commit 7eaeed9. The whole run grew from 175.4 to 185.2 to 191.2 CPU-minutes over the three runs, 9.8 to 15.8 CPU-minutes.

   Figures of the last run, extracted: settling 19 and 26 cycles at tt, 12 to 32 and 17 to 52 over the four corners; static phase offset +2.47 and +3.23 ps at tt, −0.39 to +5.14 ps and −1.76 to +3.23 ps over the corners; period deviation 0.042 to 0.106% and 0.063 to 0.155%; power 1.296 mW at tt in band 1; vctrl at target 0.460 to 0.732 V over the 16 cases; ``fb_follows_top`` 0.99981 to 1.00008 over the 16 samples (tops of 1.478 to 1.566 GHz), 1.00015 at tt and 1.00006 at ff_hot; ``clk_duty`` 48.44 to 50.98% over the 16 samples, 49.41% at tt and 49.75% at ff_hot; the lock point over the samples lay at 0.694 to 0.739 V at ss_cold and 0.717 to 0.767 V at ss_hot, about 0.78 V at worst with the 10 mV that wire resistance adds at ss_hot, inside the 0.80 V of vctrl at target, which no row runs with mismatch; model phase margin 53.7 to 62.6°, lock time 0.836 to 1.654 µs, agreement 10.5% and 7.7%; phase noise −83.7 dBc/Hz at tt and −77.6 at ff_hot (stretch, missed).

Loop margin with the V-to-I's response
   The model's phase margin treated the VCO as a static gain (DR-19, DR-27). The path from vctrl through ``vco_amp``, the V-to-I device, its copy and the expanding mirror to the legs' gates has a response of its own, H, which the ``model`` bench now measures at its own corner and band: an .ac of the extracted VCO and amplifier with the top level's loads, at the lock vctrl that the tuning table gives (``ac dec 40 10k 2g``), read at ``xvco.pgate`` and ``xvco.ngate`` and each normalised to its own low-frequency value. The two are combined as H = (wp Hp + wn Hn)/(wp + wn), where each weight is the gate's DC slope against vctrl times the frequency's sensitivity to that gate. That is the linearised change of frequency normalised to its DC value, the factor that multiplies Kvco in the loop gain, and it stays right if the two gates come to differ (today their normalised transfers agree within a few degrees below 10 MHz). The sensitivities come from three 6 ns transients at the lock vctrl, with nothing, 5 µA into pgate and 5 µA into ngate injected, solved as two equations. At ff_hot in band 0 they are −4.45 and +4.74 GHz/V, the weights 2.31 and 2.39 GHz/V, and their sum of 4.70 GHz/V stands against the tuning table's 4.78 GHz/V. The crossover, the phase margin and the gain margin come from L(jω)·H(jω), with H interpolated on log frequency. The real-number model runs vctrl through a rational filter fitted to H from a tenth of the crossover to three times it and reads its tuning table at the filtered value. The fit takes the lowest order of one zero and two poles, one zero and three poles, or two zeros and three poles that comes within 1%, because two poles missed by 17.6% at ff_hot, where the measured phase falls faster than two poles allow. The worst error in the fitted range is 0.03 to 0.82%. At the slow corners the range ends below H's peak, so the fitted filter peaks lower than the measured one (1.36 to 1.40 against 2.08 before the change); only the time-domain run sees that, since the printed margins use the measured H. The .ac and the three transients add 8 to 11 CPU-seconds to a model run. ``tests/test_model.py`` checks the combination with the gates moving in opposite directions, the margins against closed forms, the fit on known responses and its failures, and the filtered model in both simulators against the closed form of a step.

   Before the loop was changed (the design at commit 5d514c0, ``signoff sim signoff/pll.toml model --corner C --at band=B``, extracted core):

   .. list-table::
      :header-rows: 1

   The ``phase_margin`` row then failed at ff_hot in both bands, and the ``gain_margin`` row (6 dB, the project's own) at ff_hot and at tt in band 0. The crossover spread 2.50 to 10.75 MHz (4.3×), because Kvco at lock spread 1.12 to 5.38 GHz/V while Icp stayed at 20 to 29 µA, and at ff_hot the crossover lay where H had risen to 1.22 and lagged 19°. The lag itself sits in two places: ``drive`` lagged 5° at 10 MHz at ff_hot and the mirror chain from drive to pgate another 6° (schematic, scratch .ac), while H's rise comes from the copy mirroring the current that charges sense and the Miller branch. Cancelling that zero with a pole at the copy's gate (15 kΩ and 0.34 pF, a scratch copy of the schematic) left sense's own lag of 29° at 10 MHz in H, and the phase margin at ff_hot in band 0 fell to 24.7°. A larger Miller capacitor, a larger zero resistor and a compensation capacitor from drive to vdd were also tried on scratch copies; none gave 50° at a crossover of 11 MHz, so the crossover at ff_hot had to come down.

Loop gain that follows the ring's current
   Kvco at lock is high where the ring needs little current: the ring's frequency rises as about the 0.6 power of its current, so its slope in Hz per ampere at the target falls as the lock current rises, and the lock current spreads about 3× over the corners. The pump current now follows that current. A sink in the VCO bias (``xmn_track``, 0.6/1 µm at the expanding mirror's gate, an eighth of ``xmn_copy``) draws a copy of the legs' unit current from the pump's PMOS diode (``pbias``, a port of ``charge_pump`` now, on the ``track`` net of the top level), so Icp·Kvco is close to the ring's own α·f times the V-to-I's transconductance, and the filter's resistor cancels the rppd in that. The pump's fixed feed from ibias went from five units to one. With two units (a first cut) the crossover at ff_hot band 0 was 8.2 MHz with 6.2 dB of gain margin. One unit alone would leave the loop slow from a discharged filter, because below about 0.3 V of vctrl the V-to-I carries no current and the track sink only its floor. A start-up boost adds four feed units through a switch while vctrl lies below the threshold of a skewed inverter on the pump's output (0.6/2 µm PMOS, 1/1 µm NMOS), between 0.27 and 0.45 V over the corners, under every lock point (0.46 V and above). The band legs scale the tracking current as they scale the rest, and the boost, the sink and the new net are drawn in the pump and VCO cells. The amplifier's tail went from four to six units (12 µA), which keeps H within 1.07 and 5° of flat at the new crossovers; eight units lifted the phase margin further but took the amplifier's own margin to 47.6° (see the design failures).

   After the change (``signoff sim signoff/pll.toml model --corner C --at band=B``, extracted core, at commit e34d1f4):

      * - Corner, band
        - Kvco (GHz/V)
        - Icp (µA)
        - Crossover static / with H (MHz)
        - Phase margin static / with H (°)
        - Gain margin (dB) at (MHz)
        - H at the crossover
        - H peak at (MHz)
      * - tt, 0
        - 3.23
        - 27.3
        - 7.58 / 8.42
        - 58.7 / 53.9
        - 6.7 at 21.5
        - 1.118 at −3.3°
        - 1.67 at 36
      * - tt, 1
        - 3.57
        - 21.9
        - 6.74 / 7.30
        - 61.8 / 58.9
        - 8.5 at 23.1
        - 1.089 at −2.3°
        - 1.67 at 38
      * - ss_cold, 0
        - 1.69
        - 25.1
        - 4.08 / 4.22
        - 62.5 / 64.8
        - 13.9 at 24.2
        - 1.037 at +2.3°
        - 2.08 at 67
      * - ss_cold, 1
        - 1.60
        - 20.1
        - 3.17 / 3.23
        - 62.3 / 64.3
        - 17.4 at 26.5
        - 1.021 at +1.8°
        - 2.09 at 75
      * - ss_hot, 0
        - 1.51
        - 27.1
        - 4.01 / 4.14
        - 62.6 / 61.0
        - 12.8 at 19.7
        - 1.033 at −1.6°
        - 1.46 at 36
      * - ss_hot, 1
        - 1.12
        - 21.6
        - 2.50 / 2.52
        - 60.1 / 59.3
        - 18.4 at 21.2
        - 1.011 at −0.9°
        - 1.43 at 40
      * - ff_hot, 0
        - 4.78
        - 29.0
        - 10.75 / 12.98
        - 53.7 / 30.7
        - 2.6 at 19.1
        - 1.224 at −18.7°
        - 1.48 at 27
      * - ff_hot, 1
        - 5.38
        - 23.2
        - 9.75 / 11.33
        - 58.3 / 40.6
        - 4.0 at 20.2
        - 1.174 at −15.2°
        - 1.47 at 27

   The crossover now spreads 2.54 to 6.21 MHz (2.4×, against an aim of 2×). The phase margin with H is 57.8° or more, and the gain margin 8.3 dB or more: the aim of 10 dB is missed at ff_hot in both bands (8.3 and 9.3 dB), where the crossover is still highest. The model's lock time from enable is 0.99 to 2.29 µs (0.88 to 1.78 µs before; 0.98 to 2.41 µs in the CI run below, after the model bench's own steps were set by the halving study), slowest at ss_hot in band 1, where the loop climbs from 0.3 to 0.73 V on the tracking current alone after the boost has ended.

Loop from enable at ss_hot in band 1, extracted
   ``signoff sim signoff/pll.toml startup --corner ss_hot --at band=1`` (the loop from enable with the filter discharged, 3 µs, extracted core with merged fingers, relative tolerance 1e-3, 8 ps largest step, on the circuit of commit 11144b8, before the 10 fF wire load on the track net) settled 2.563 µs after enable, and the lock detector rose 2.454 µs after it. vctrl ended at 0.732 V, in 380,630 points and 2324 CPU-seconds. The model gives 2.410 µs there in the CI run below, 6.0% short of the transistors, the case where the model's lock time is longest. Both lie within the specification's 3.0 µs.

Pump benches with the VCO's track current
   The pump's current now depends on the VCO's bias, so every bench of the pump takes the track current as the top level gives it. The ``model`` bench's pump tables sweep vctrl with the VCO and its amplifier in the deck (a DC sweep, with the ring at its metastable point). The ``pump``, ``buffer`` and ``pump_charge`` benches run ``benches/pump_track.sp`` first through ``benches/merged.py --values-from``: the VCO and its amplifier with ring1 held low and the track sink's drain held at vdd/2, swept over the pump benches' 0.40 to 0.80 V in 20 mV steps, each current printed as a figure and handed on as a parameter. The pump's deck then sinks that current from ``pbias`` through a B-source tabulated over vctrl, exact at every level that the benches hold (``tests/test_merged.py``). A mismatch sample runs both decks on the same sample. With the whole VCO in the pump's deck instead (ring held), the ``pump`` bench took 531 CPU-seconds for tt's 80 cases (6.6 s a case, against 3.1 s for the pump alone before the change), and ``pump_charge`` 324 CPU-seconds for tt's two bands (about 180 before); with the first deck they take 4.4 s a case and 81 CPU-seconds for one band.

   The two ways agree closely. Worst pump mismatch over the 20 samples, the whole VCO in the deck (``signoff sim signoff/pll.toml pump --corner C`` on a scratch copy of the deck, extracted): 3.53% at tt, 2.43% at ss_cold, 4.30% at ss_hot and 4.46% at ff_hot (band 0, 1.08 V, sample 3), against 2.73% at worst before the change, the rise coming from the lower current at 0.40 V. With the first deck, tt in band 0 at 1.08 V gave 3.57% against 3.50% in sample 11 (the samples' draws differ, because the netlists differ), and the other corners are in the CI run below. ``pump_charge`` at tt in band 1: Icp 7.62, 16.56 and 29.03 µA at 0.40, 0.60 and 0.80 V against 7.83, 16.93 and 29.40 µA with the whole VCO, and offsets of +57.6, +1.5 and −10.0 ps against +55.2, +1.2 and −9.8 ps. The table's current is 1.3 to 2.7% low because the sink's drain sits at vdd/2 rather than at the pump's pbias, so that the offsets at 0.40 V read 2.4 ps larger, not smaller.

Model against the transistors at every corner
   Settling and the peak phase error after the preset, from the model (with the V-to-I's response) and from the transistor loop (extracted core), both from the CI run below. The agreement rows are at tt (11.5% and 9.1% for settling, against 20%). Elsewhere the model settles 0 to 4 cycles later than the transistors, and its peak phase error lies within 8% of theirs, except at ss_cold in band 1, where it is 11% lower.

   .. list-table::
      :header-rows: 1

      * - Corner, band
        - Model settling
        - Transistor settling
        - Model peak phase error
        - Transistor peak phase error
      * - tt, 0
        - 29
        - 26
        - 477 ps
        - 464 ps
      * - tt, 1
        - 36
        - 33
        - 494 ps
        - 493 ps
      * - ss_cold, 0
        - 35
        - 31
        - 546 ps
        - 529 ps
      * - ss_cold, 1
        - 46
        - 46
        - 616 ps
        - 692 ps
      * - ss_hot, 0
        - 39
        - 35
        - 684 ps
        - 641 ps
      * - ss_hot, 1
        - 56
        - 52
        - 903 ps
        - 836 ps
      * - ff_hot, 0
        - 23
        - 21
        - 407 ps
        - 413 ps
      * - ff_hot, 1
        - 29
        - 27
        - 436 ps
        - 429 ps

Halving studies for CPU
   Each change below was kept only where every printed figure moved by less than a tenth of its margin to its limit (the margins of the rows that read it), against the bench as it stood, one thread a run.

   .. list-table::
      :header-rows: 1

      * - Change
        - Cases run
        - Largest move, against the tenth of its margin
        - CPU
        - Kept
      * - ``loop``: largest step 8 to 16 ps (the design before the tracking pump)
        - tt band 1, ff_hot band 0
        - period deviation +0.026% at tt (0.141% allowed), settling +2 cycles at ff_hot (5.8), phase offset −1.1 ps at ff_hot (4.5 ps)
        - bench 650 to 426 and 693 to 591 CPU-s
        - yes
      * - ``loop``: 24 ps
        - the same
        - period deviation +0.221% at ff_hot band 0 (0.146% allowed)
        - 329 and 466 CPU-s
        - no
      * - ``vco``: reltol 1e-4 to 1e-3
        - tt, ss_hot and ff_hot, both bands (tt at both supplies)
        - vctrl at target +0.65 mV at ss_hot band 1 (6.7 mV allowed), top frequency 1.0%, slope ratio 0.73%
        - about 71 to 53 CPU-s a case
        - yes
      * - ``vco``: largest step 10 to 20 ps, alone
        - the same
        - vctrl at target +2.2 mV at ss_hot band 1
        - 5 to 9% less
        - no, because with the tolerance above it moved +8.7 mV
      * - ``pump_charge``: largest step 2 to 4 ps
        - tt and ff_hot, both bands
        - offset at 0.40 V −1.96 ps at ff_hot band 0 (0.67 ps allowed)
        - 324 to 223 CPU-s at tt
        - no
      * - ``model``: tuning runs at a fiftieth of the period (20 to 80 ps), pfd runs at 20 ps
        - tt and ff_hot, band 0
        - phase margin +0.07°, gain margin +0.08 dB, lock time −0.024 µs, settling unchanged
        - 90.6 to 80.3 CPU-s at tt
        - yes

      * - ``loop``: preset search 8 to 16 ps, the loop run at 16 ps (the tracking pump)
        - tt band 1, ff_hot band 0
        - settling −2 cycles at tt (3.5 allowed), phase offset −0.26 ps (4.9 ps), period deviation +0.0016% (0.14%), vctrl at the end unchanged
        - within the load's scatter in the loop run, about half in the six presets
        - yes

   With the preset search at 8 ps and the loop run at 16 ps, a run started about 12 ps from phase, where it had started within 1 ps before: the ring of the 16 ps run ran 0.3% slow for its first periods, and the loop took that up with 1.3 mV of vctrl. With both at 16 ps the initial phase error is 1.3 ps at tt and −0.5 ps at ff_hot again, and the peak phase error after the preset, which no row reads, fell from 595 to 493 ps at tt in band 1 and from 488 to 413 ps at ff_hot in band 0 (scratch clones at commit 37d12d7, ``signoff sim signoff/pll.toml loop``).

CI runs with the tracking pump
   Three whole ``.ci/run`` runs in fresh clones with ../shared beside them and an empty HOME, each alone on the 8 cores, CPU taken per process by a wrapper around every program that the runs start (ngspice, klayout, magic, netgen, verilator, make, python3 and the rest; its sum matched ``/usr/bin/time`` of the whole run within 0.1 CPU-second).

   - At commit 20748fe: exit code 2 after 22.1 minutes of wall time and 144.0 CPU-minutes. ``signoff/charge_pump.toml`` passed, and ``signoff/pll.toml`` met every row but failed its faults (the Miller capacitor on the amplifier's input, see the design failures), so the other three configurations did not run.
   - At commit 804d9d9: exit code 2 after 26.1 minutes and 170.8 CPU-minutes, for ``signoff/charge_pump.toml`` (SIGNOFF PASS) and ``signoff/pll.toml`` (every row met, the two-unit tail fault not caught).
   - At commit 78fadb0 (the last CI run): exit code 0, 34.0 minutes of wall time and 223.3 CPU-minutes. All five configurations end in SIGNOFF PASS, with every planted fault caught: ``c1_tenth`` and ``decap_on_drive`` by ``phase_margin``, ``fb_activity_dropped`` by ``logic_failures``, ``stage_buffer_on_nsrc`` by ``clk_duty_nominal``, and the pump's ``cascode_bias_swapped``, ``mirror_ties_left_out`` and ``mirror_ties_left_out_rules`` by ``pump_mismatch``, DRC and the rules script. Every value of ``spec/values.csv`` equals that of the run before where both ran. The commits after it change only the README, the notes, the datasheet and the figures in ``signoff/pending``.

   The last run's 223.3 CPU-minutes are over the 200 that CI must keep to and over this work's aim of 175. The run before did the same work in less CPU: each loop run took the same 53,857 points at tt in band 0 in all three runs, in 398, 433 and 600 CPU-seconds, and most benches took 15 to 45% more in the last run (``vco_output`` 10% less), with no other process of this session on the machine, so the machine ran slower during it. At the pace of the run before, the whole run comes to about 181 CPU-minutes (its 170.8 for charge_pump and pll, and about 10 for pump_buffer, vco and vco_rc at that pace), still over the 175 aimed at. The CPU by bench:

   .. list-table::
      :header-rows: 1

      * - Configuration
        - Bench or check
        - CPU-minutes, last run (78fadb0)
        - CPU-minutes, run before (804d9d9)
      * - pll
        - loop
        - 79.12
        - 54.56
      * - pll
        - pump
        - 32.47
        - 28.27
      * - pll
        - vco
        - 21.18
        - 15.58
      * - pll
        - pump_charge
        - 17.71
        - 14.67
      * - pll
        - model
        - 15.03
        - 12.75
      * - pll
        - fault decap_on_drive
        - 11.85
        - 11.97 (its fault then: the two-unit tail)
      * - pll
        - fault c1_tenth
        - 11.69
        - 11.59
      * - pll
        - vco_output
        - 9.71
        - 10.82
      * - vco
        - vco
        - 7.74
        - not run (the run stopped after pll)
      * - vco_rc
        - vco
        - 3.36
        - not run (the run stopped after pll)
      * - pll
        - noise
        - 2.79
        - 3.00 (no figure, see the design failures)
      * - make test
        - tests, builds, fault copies
        - 2.60
        - 1.85
      * - pll
        - fault stage_buffer_on_nsrc
        - 1.09
        - 0.95
      * - pll
        - flow
        - 1.07
        - 1.07
      * - charge_pump
        - fault cascode_bias_swapped
        - 0.87
        - 0.54
      * - charge_pump
        - pump
        - 0.85
        - 0.56
      * - pll
        - vco_amp
        - 0.54
        - 0.44
      * - pll
        - fault fb_activity_dropped
        - 0.52
        - 0.62
      * - pll
        - logic
        - 0.51
        - 0.67
      * - pump_buffer
        - buffer
        - 0.42
        - not run (the run stopped after pll)
      * - vco_rc
        - DRC, LVS, extraction
        - 0.39
        - not run (the run stopped after pll)
      * - vco
        - DRC, LVS, extraction
        - 0.38
        - not run (the run stopped after pll)
      * - charge_pump
        - DRC, LVS, extraction
        - 0.36
        - 0.23
      * - charge_pump
        - fault mirror_ties_left_out
        - 0.34
        - 0.21
      * - pump_buffer
        - DRC, LVS, extraction
        - 0.34
        - not run (the run stopped after pll)
      * - pll
        - buffer
        - 0.30
        - 0.40
      * - pll
        - DRC, LVS, extraction
        - 0.06
        - 0.03
      * - all
        -
        - 223.3
        - 170.8 (charge_pump and pll only)

   Against the run at 5d514c0 (182.4 to 185.2 CPU-minutes), the halving studies saved about 25 CPU-minutes in the loop and 7 in the ``vco`` bench at the earlier pace, and this work added the V-to-I's response to every model run (8 to 11 CPU-seconds each), the new fault's eight model runs (about 12 CPU-minutes), the VCO's track current in the pump benches (about 12 CPU-minutes in ``pump`` and 3 in ``pump_charge``), and a phase-noise bench that runs again (3 CPU-minutes).

VCO amplifier loop by double injection
   The ``vco_amp`` bench breaks the amplifier's loop at the gates of its inverting input pair, the one point that the main loop (through the V-to-I device and sense) and the Miller loop (through the capacitor on minus) share. ``benches/vco_amp.py`` runs ``benches/vco_amp.sp`` on ``vco_amp_split``, a copy of the run's extracted ``vco_amp`` whose two ``xmi1`` fingers take their gates from a port of their own, with a voltage run (``vinj``) and a current run (``iinj``) at each level of vctrl, combined as T = (Tv·Ti − 1)/(Tv + Ti + 2). The extracted wire capacitance of minus stays on the amplifier's side of the break. On the design of the CI run at 78fadb0, ``signoff sim signoff/pll.toml vco_amp --corner C`` (extracted) gave, worst of 0.40, 0.60 and 0.80 V: tt 58.9° (1.08 V) and 46.0° at 16.0 MHz (1.32 V), ss_cold 63.3° and 47.4°, ss_hot 63.5° and 50.9°, ff_hot 56.8° and 49.3°, every case at 1.32 V at vctrl = 0.40 V, where the V-to-I device carries least current. A voltage injection alone at the same gates gave 47.5° at tt and 1.32 V.

VCO amplifier compensation, two attempts
   Scratch sweeps of the extracted cell through the mended bench (every corner and supply end, Miller capacitor 12 to 30 µm square, zero resistor 10 to 30 kΩ, four to six tail units) showed that a larger capacitor lifts the margin at 0.40 V and a larger resistor helps at 0.40 V but costs margin at ss_cold with vctrl at 0.80 V, where the V-to-I device's gm is highest (62.2°, 58.5° and 54.9° at 16.1, 16.7 and 17.2 kΩ with a 22.5 µm capacitor). Four tail units, and 15.8 kΩ with a 27 µm capacitor, made the model bench's V-to-I response deck fail its operating point at ff_hot in band 1, as the two-unit tail fault did.

   The first attempt (commit 179eb98) put the resistor from 29 to 31.5 µm (15 to 16 kΩ) and the capacitor from 15 to 24 µm square (0.34 to about 0.86 pF). Nominal, it gave 62.4° or more at every corner and supply end and 62.2° or more at the crossings, and its CI run (at 039d7c2, below) passed. Run once with eight fixed-seed mismatch samples at 1.32 V (``signoff sim signoff/pll.toml vco_amp --corner C --at vdd=1.32 --samples 8``) it fell to 58.7° at tt, 59.4° at ss_cold, 60.5° at ss_hot and 61.0° at ff_hot (see the design failures). The second attempt (commit 2d748a5) keeps the resistor and takes the capacitor to 27 µm square (about 1.1 pF), in the schematic and in ``layout/core.py``. DRC and LVS pass, and the cell grew from 7,520 µm² before the first attempt to 8,810 µm². A 30 µm capacitor gave 61.2° worst over the samples but took the loop's phase margin at ff_hot to 52.4° (scratch netlist), so it was not taken.

   On the drawn and extracted cell at commit 2d748a5, worst of 0.40, 0.60 and 0.80 V, at 1.08 and 1.32 V: tt 90.3° and 66.9°, ss_cold 73.1° and 63.4° (both at 0.80 V), ss_hot 89.3° and 67.5°, ff_hot 84.2° and 66.9°. At the crossings (``signoff sim benches/crossings.toml vco_amp``) the least is 63.4° (ss, −40 °C, 1.32 V). Over eight fixed-seed samples at 1.32 V: 61.4° at tt, 60.4° at ss_cold, 61.4° at ss_hot and 63.3° at ff_hot. At tt the spread is 2.7° (σ) at 0.40 V against 0.7° at 0.60 V. The samples at 1.08 V were not run, because the nominal figures there are 73.1° and more. The loop, before (the CI run at 78fadb0, and a scratch model run of that design at every corner, which gave the same figures) and after (``signoff sim signoff/pll.toml model`` and ``loop`` at each corner in both bands at commit 2d748a5, extracted):

   .. list-table::
      :header-rows: 1

      * - Corner, band
        - Phase margin (°)
        - Gain margin (dB)
        - Model settling (cycles)
        - Transistor settling (cycles)
      * - tt, 0
        - 63.4 → 64.7
        - 11.29 → 10.63
        - 29 → 30
        - 26 → 27
      * - tt, 1
        - 64.7 → 66.8
        - 12.32 → 11.86
        - 36 → 38
        - 33 → 35
      * - ss_cold, 0
        - 66.5 → 70.8
        - 15.15 → 14.29
        - 35 → 37
        - 31 → 33
      * - ss_cold, 1
        - 67.0 → 71.7
        - 16.69 → 16.02
        - 46 → 48
        - 46 → 49
      * - ss_hot, 0
        - 63.4 → 66.0
        - 15.01 → 14.79
        - 39 → 40
        - 35 → 37
      * - ss_hot, 1
        - 60.9 → 63.8
        - 18.83 → 18.87
        - 56 → 58
        - 52 → 53
      * - ff_hot, 0
        - 57.9 → 55.5
        - 8.40 → 7.95
        - 23 → 24
        - 21 → 22
      * - ff_hot, 1
        - 57.6 → 54.9
        - 9.00 → 8.24
        - 29 → 31
        - 27 → 28

   Every change is within a tenth of its figure. The gain margin falls most at ff_hot in band 1 (8.4%), which widens the miss of the 10 dB aim there, and the phase margin at ff_hot falls 2.4 and 2.7°. The model's lock time from enable moves from 0.980 to 2.410 µs to 0.988 to 2.301 µs. The static phase offsets span −2.8 to −1.4 ps in band 0 and −9.2 to +7.6 ps in band 1 (−2.8 to −1.3 and −9.2 to +5.5 ps in the CI run at 78fadb0), and supply power at tt in band 1 is 1.29 mW. The phase-noise estimate is unchanged (``noise`` at tt and ff_hot: −83.7 and −77.6 dBc/Hz), and vctrl at target at tt is that of the CI run at 78fadb0 to the millivolt. With the fault ``decap_on_drive`` (regenerated against the new sizes) the model's phase margin at ff_hot falls to 37.6° and 38.7° (53.3 to 67.6° elsewhere), and every one of the eight runs gives its figures.

VCO amplifier with wire resistance
   Once, on a scratch copy of ``signoff/pll.toml`` with ``parasitics = "rc"`` on the VCO and the amplifier, at commit 2d748a5: 63.1° at ss_cold and 1.32 V (63.4° with capacitance alone) and 66.0° at tt (66.9°). With the eight mismatch samples as well: 60.2° at tt, 60.2° at ss_cold and 61.4° at ss_hot, all at 1.32 V. Where silicon adds both, the row holds with 0.2° to spare. The capacitor was not made larger because of the loop's phase margin at ff_hot (above).

VCO amplifier in the top level's wiring
   The bench holds vctrl with a source, ties the VCO's track port to vdd and leaves the pump, buffer, filter and the top level's wire loads out. Once, in a scratch deck of the whole top level (``circuits/pll.spice`` with the split cell, vctrl held at its level through 1 kH, ref held low) at commit 2d748a5, extracted, band 1, 1.32 V: 68.0° at tt (bench 66.9°), 72.0° at ss_cold (63.4°), 68.7° at ss_hot (67.5°), 68.2° at ff_hot (66.9°, with 1 GΩ shunts for its operating point) and 67.4° at ff and −40 °C (66.4° at that crossing). On the first attempt's cell the same deck gave 1.0 to 6.7° above the bench, and band 0 gave the same as band 1 within 0.1°. The bench reads 1.0 to 8.6° below the top level, so it stays the row's bench.

Reference edge and the static phase offset
   The PFD clocks on its own input inverter, whose delay grows with the edge time of ref, while fb reaches the PFD on the divider's tapered edge, and the loop aligns the inner edges. The ``loop`` bench drives ref from a pulse of 80 ps edges (0 to 100%) through 200 Ω. Once, on a scratch copy of the bench with 300 ps edges through 50 Ω (``signoff sim signoff/pll.toml loop --corner ss_cold --at band=1``, extracted, at commit a4d6757), the loop settled in 57 reference cycles and held a static phase offset of +65.0 ps, against the specification's 50 ps and +6.4 ps with the bench's own drive. The README and the datasheet give the drive with the ref port and with the offset rows.

CI runs with the amplifier's compensation
   Two whole ``.ci/run`` runs in fresh clones with ../shared beside them and an empty HOME, each alone on the 8 cores, CPU from ``/usr/bin/time`` of the whole run.

   - At commit 039d7c2 (the first attempt, 24 µm capacitor): exit code 0 after 29.6 minutes of wall time and 197.2 CPU-minutes, all five configurations SIGNOFF PASS.
   - At commit 6d8320a (the last CI run, 27 µm capacitor): exit code 0 after 26.0 minutes of wall time and 169.8 CPU-minutes. All five configurations end in SIGNOFF PASS, with every planted fault caught (``c1_tenth`` and ``decap_on_drive`` by ``phase_margin``, ``fb_activity_dropped`` by ``logic_failures``, ``stage_buffer_on_nsrc`` by ``clk_duty_nominal``, and the pump's three faults by ``pump_mismatch``, DRC and the rules script). Each figure of the working runs at commit 2d748a5 above (``loop``, ``model`` and ``vco_amp`` at every corner, ``vco`` at tt, ``noise`` at tt and ff_hot) is the same in this run. The loop's crossover with the V-to-I's response spreads 2.62 to 7.20 MHz (2.7×, against 2.50 to 6.16 MHz and 2.5× in the CI run at 78fadb0), so the aim of 2× is missed by more.

   The CPU by bench in the last run, from a wrapper around each ngspice, Magic, Netgen, KLayout, Verilator, Icarus, OpenROAD and Yosys process, attributed by its run folder:

   .. list-table::
      :header-rows: 1

      * - Configuration
        - Bench or check
        - CPU-minutes
      * - pll
        - loop
        - 60.07
      * - pll
        - pump
        - 22.51
      * - pll
        - vco
        - 13.04
      * - pll
        - pump_charge
        - 12.39
      * - pll
        - model
        - 10.86
      * - pll
        - fault c1_tenth
        - 10.72
      * - pll
        - fault decap_on_drive
        - 10.58
      * - pll
        - vco_output
        - 7.90
      * - vco
        - vco
        - 6.55
      * - vco_rc
        - vco
        - 2.73
      * - pll
        - noise
        - 2.37
      * - make test
        - tests, builds, fault copies
        - 1.10
      * - pll
        - fault stage_buffer_on_nsrc
        - 0.85
      * - charge_pump
        - pump
        - 0.54
      * - charge_pump
        - fault cascode_bias_swapped
        - 0.53
      * - pll
        - fault fb_activity_dropped
        - 0.47
      * - pll
        - vco_amp
        - 0.44
      * - pll
        - logic
        - 0.41
      * - pump_buffer
        - buffer
        - 0.32
      * - vco
        - DRC, LVS, extraction
        - 0.31
      * - vco_rc
        - DRC, LVS, extraction
        - 0.30
      * - pll
        - buffer
        - 0.26
      * - charge_pump
        - DRC, LVS, extraction
        - 0.25
      * - charge_pump
        - fault mirror_ties_left_out
        - 0.24
      * - pump_buffer
        - DRC, LVS, extraction
        - 0.23
      * - pll
        - DRC, LVS, extraction
        - 0.05
      * - all
        - signoff, the benches' Python and the rest
        - 3.82
      * - all
        -
        - 169.8

   The machine's pace moves these figures by a fifth or more from run to run: the loop's tt run in band 0 took 464.9 CPU-seconds for the same 53,856 points that took 524.5 at 039d7c2, 600 at 78fadb0 and 398 in the run before that. The ``vco_amp`` bench's two injection runs a level take 0.44 to 0.55 CPU-minutes in all, against 0.54 for the single run before.

Design failures
---------------

VCO amplifier margin read where its Miller capacitor lands
   The ``vco_amp`` bench reported 64.2° (tt, 1.32 V, vctrl 0.40 V) on the design of the CI run at 78fadb0, where the amplifier's loop has 46.0°. It broke the loop with one voltage source between sense and minus, and a voltage injection alone gives the loop gain only where the load side is a high impedance. The Miller network lands on minus, so the load side carried the compensation branch back to out. Every figure of this amplifier's margin in these notes before the double injection, including those of the two failures below on its tail and zero, was read that way. The bench now breaks the loop at the input pair's gates by double injection, and the compensation was enlarged (see the runs above).

VCO amplifier margin below 60° over mismatch
   The first compensation attempt (24 µm capacitor, commit 179eb98) met the row nominally, 62.4° worst, and passed its CI run. Eight fixed-seed mismatch samples at 1.32 V, run once, gave 58.7° at tt and 59.4° at ss_cold. The spread sits at vctrl = 0.40 V, where the V-to-I device carries about 2 µA at 1.32 V, so a few millivolts of the amplifier's offset move its current and its gm by a large fraction. The capacitor is now 27 µm square (60.4° or more over the samples, see the runs above).

Phase margin of 30.7° with the V-to-I's response
   With H in the model bench's loop gain, the design at commit 5d514c0 gave 30.7° and 2.6 dB at ff_hot in band 0 and 40.6° and 4.0 dB in band 1 (``signoff sim signoff/pll.toml model --corner ff_hot --at band=0``), against 53.7° and 58.3° with the VCO as a static gain. The cause was a crossover of 10.8 to 13 MHz at ff_hot, where H had risen to 1.22 and lagged 19° and the half-period delay took 16°, with the crossover spread 4.3× over the corners. The pump current now follows the ring's current, so the crossover spreads 2.5 to 6.2 MHz, and the amplifier has six tail units (57.8° and 8.3 dB at ff_hot in band 0, see above).

Tracking pump's first cut: 6.2 dB and a slow start
   With two fixed feed units and a 0.5 µm track sink, ff_hot in band 0 gave 55.1° and 6.2 dB with the six-unit amplifier (scratch runs of the model bench and of an .ac deck at each lock point), and the model's lock time rose to 2.56 µs at ss_cold in band 1, because the fixed units set both the current at lock at ff_hot and the slew from a discharged filter. One fixed unit with a start-up boost of three units and an inverter of 0.3/4 µm and 2/0.5 µm then gave 2.74 µs at ss_hot in band 1: the inverter switched at about 0.25 V there, so the loop climbed from 0.27 V on 5 to 10 µA. The inverter is now 0.6/2 µm and 1/1 µm, which switches at 0.27 to 0.45 V, and the boost has four units: 2.29 µs at ss_hot in band 1.

Amplifier margin of 47.6° with eight tail units
   Eight tail units with the Miller capacitor at 12 µm gave the flattest H at ff_hot (57.1° and 7.3 dB before the boost), but the amplifier's own loop kept only 47.6° at ss_cold and 1.32 V with vctrl at 0.80 V, and 48.3° at tt and 1.32 V with vctrl at 0.40 V (``signoff sim signoff/pll.toml vco_amp --corner C``), against the row's 60°. Eight units with the 15 µm capacitor gave 54.4°. Six units with the 15 µm capacitor give 64.2° or more at tt, ss_cold, ss_hot and ff_hot.

A planted fault that the margin survived
   The first fault on the amplifier's compensation wired the Miller capacitor's bottom plate to vdd. At ff_hot in band 0 it gave 50.4° and 11.7 dB (``signoff sim signoff/pll.toml model --corner ff_hot --at band=0`` on a scratch clone with the patch and ``make -B layout``), so the ``phase_margin`` row passed with it. In the scratch .ac with the loop gain computed from the model's figures, a capacitor of 30 µm, a zero resistor of 2 µm and a capacitor of 8 µm kept 53.7°, 58.9° and 56.2° there. The second put the bottom plate on the amplifier's non-inverting input, which gave 44.5° there, with H 15.3° behind at the crossover. In the first whole CI run (fresh clone at commit 20748fe) that fault was not caught: at the other six cases the amplifier's response under the patch took unstable poles in every fitted form ("no rational form fits the V-to-I response within 1% over 0.47 to 14 MHz: 1 zeros and 2 poles 0.12% unstable"), so the model bench stopped there and signoff could not call the row failed. The third drew the amplifier's tail with two of its six units, a slower amplifier: 43.0° at ff_hot in band 0, 53.0° at tt in band 0 and 60.8° at ss_cold in band 1 on a scratch clone. In the second whole CI run (commit 804d9d9) it too was not caught, because at ff_hot in band 1 the operating point of the response deck failed under the patch (gmin and source stepping failed and the node voltages went to NaN, with the rppd of the amplifier's zero warning of voltages past its vmax on the way). Neither a start of the ring nodes at mid-rail (.nodeset), 1 GΩ shunts, more iterations nor another integration method found it, and holding ring1 low would have moved the measured response itself (at ff_hot in band 1, 1.2° of lag at 6 MHz where the ring at its metastable point gives 4.6°), so the bench kept its method. The fault now puts a 1 pF decoupling capacitor, meant for the amplifier's supply, between its output (drive) and vdd (``tests/faults/decap_on_drive.patch``). On a scratch clone with the patch and ``make -B layout`` every one of the eight model runs gave its figures, and the phase margin fell to 44.5° and 45.6° at ff_hot in bands 0 and 1 (55.8 to 64.0° elsewhere), so ``phase_margin`` fails there.

Noise bench lost its figure
   The same CI run gave no phase-noise figure at any corner: ``benches/noise.sp`` instantiates ``vco_bias`` on its own, and its port list still lacked ``track`` ("Too few parameters for subcircuit type vco_bias"). signoff printed the stretch row as not measured in a note and went on. The instance now has the port tied to vdd, and ``signoff sim signoff/pll.toml noise --corner tt,ff_hot`` gives −83.7 and −77.6 dBc/Hz as before.

Pump charge offset at 0.40 V
   With the pump current following the ring's current, Icp at vctrl = 0.40 V is 9.8 µA in band 0 and 7.8 µA in band 1 at tt (``pump_charge`` now measures Icp at each level with the switch inputs forced, where it divided by a fixed 25 or 20 µA before), and the net charge a cycle there reads as +38.6 and +55.2 ps, against the stretch row's ±25 ps. At 0.60 and 0.80 V it is −1.8 to −10.7 ps. 0.40 V lies below every lock point (0.46 to 0.74 V), so the loop's static phase offset does not see it. The row stays in ``signoff/pending`` with its figures.

Datasheet generator demanded a tt value
   The first CI run with the output rows stopped in ``make datasheet-check`` with "row fb_follows_top has no value at tt": the generator took a typical value from tt for every row, and ``fb_follows_top`` and ``clk_duty`` run only at the slow corners. A row whose ``corners`` leave tt out now prints "not run at tt" as its typical value, and a row that should run at tt and has no value there still fails (``tests/test_datasheet.py``).

   The datasheet generated from the CI run at 2701308 gave the areas of ``vco`` and ``vco_amp`` as those of ``signoff/vco_rc.toml``, which holds the same cells, since the last report read set each area. A cell's area now comes from its own configuration where one exists (``tests/test_datasheet.py``).

vctrl at target rose with the drawn rails
   After the rails were drawn, vctrl at target on the capacitance extraction rose from 0.736 to 0.762 V at ss_hot in band 1 (``signoff sim signoff/vco.toml vco --corner ss_hot --at band=1``). The ring nodes carried 0.3 to 1.4 fF more wiring capacitance, ring5 the most (2.66 fF to vdd against 0.88 fF), from the vdd stacks and strips beside its Metal4 track. A Metal5 strip narrowed from 1.0 to 0.64 µm changed ring5's load by 0.08 fF and was not kept. The V-to-I copy ratio went from 1.17 to 1.25 instead, which brought the case to 0.732 V (see above).

Duty cycle overcorrected by the buffer's first inverter
   With the second inverter in every stage, raising the buffer's first NMOS from 1.5 to 2.0 µm moved the duty cycle at ss_cold from 51.50% to 48.64% on a scratch deck, about three times what was expected. It is 1.8 µm, which gave 49.30% on the ``vco_output`` bench at ss_cold.

pSD notch between the buffer-input inverters
   The first layout of the second inverter left a 0.31 µm gap of pSD between the two PMOS of each stage's buffer-input inverters, five pSD.b errors in DRC (``signoff run signoff/vco.toml --only drc,lvs``). One pSD box now spans both.

Output bench too slow from enable
   The first ``vco_output`` bench started the ring from enable low and moved vctrl within one transient (``stop``, ``alter``, ``resume``). The bias took over 20 ns to come up, clk_out answered a step of vctrl about 3 ns late and settled over 20 to 30 ns, and at vdd the pinned amplifier let the frequency creep for over 150 ns, so a nominal run took 39 to 80 CPU-seconds and the four rows about 1200 CPU-seconds a CI run. Each level now starts from its own operating point. At ss_hot with vctrl at 0.81 V, a low pulse of enable (100 ps at 0 V) left clk_out 8% slow 2.6 ns later, and a dip to 0 V without a hold 2% slow at 3.4 ns, both within 0.1% only after about 9 ns, because they pull the amplifier off its point, while a dip to 0.5 V (0.46 vdd) left it within 0.1% after 3.5 ns (scratch decks on the run's netlist). The bench dips to 0.45 vdd. A nominal run now takes 17 to 28 CPU-seconds.

Output bench's search lost its vectors
   The first search with one ``tran`` a level ran without end: vectors made after a ``tran`` belong to its plot, which the next ``tran`` replaces, so the step count and the next vctrl read as empty. Every vector the search keeps is now made before the first analysis, in the const plot.

Output bench's operating point failed at ff_hot
   At ff_hot the operating point at vctrl = 0.445 V, with the ring at its metastable point, failed dynamic and true gmin stepping and source stepping with the configuration's 10 GΩ shunts (``signoff sim signoff/pll.toml vco_output --corner ff_hot --at band=1``), and ngspice fell back to a transient operating point, which the bench treats as a failure. With 1 GΩ shunts in the bench's deck it converges; a nanoampere at each node is far below the bias currents.


C1 fault gave no value at ff_hot
   The first whole CI run with the model (fresh clone at commit 9e40543) ended in SIGNOFF FAIL: under the ``c1_tenth`` patch the model bench stopped at ff_hot in both bands on its own fit check ("the filter's admittance departs 11.1% from the fitted R, C1, C2"), so two of the eight runs gave no value and signoff could not call the fault caught, although the other six gave 12.5 to 14.9°. The filter's admittance held a shunt conductance of 24 nS at ff_hot (2.1 nS at tt), a leak that the three-element fit left out; against the 28 pF of the real C1 it stays within the check's 5% at 10 kHz, against 2.8 pF it does not. The fit now takes the conductance as a fourth unknown (``tests/test_model.py`` recovers 24 nS with R, C1 and C2 within 1e-4), and it still fails where the conductance is not small against 1/R. The bench prints it as ``filter_conductance_ns``, and the model's filter has no leak. ``signoff sim signoff/pll.toml model --corner ff_hot --at band=0`` after the fix: C1 25.28 pF, 54.20° (54.21° before), and on a scratch copy with the patch C1 2.54 pF and 9.6°.

Model's ref edge 0.6 ps off fb
   In Verilator the model's first reference edge landed 0.6 ps off its first fb edge: ``$realtime * 1e-12`` was rounded to whole picoseconds inside the expression. The model now reads ``$realtime`` into a variable first.

Filter fit gave a negative C2
   The first fit of R, C1 and C2 to the filter's admittance took four unknowns and returned a negative C2 on exact data, because that form has no single solution. It now fits R·C1, C1 + C2 and R·C1·C2 (``tests/test_model.py``, both orders of the capacitors).

Model bench's PFD runs lost their vectors
   Vectors made after the first ``tran`` vanished on ``reset``, so the PFD's phase runs failed and the bench stopped with an error, as it should. They are now made before the first analysis.

Lock detector inputs out of order
   The first ss_hot runs of the detector deck stopped on "D_SOURCE: source.in file was not read successfully ... Time values in first column have to increase monotonically": the crossing times were written with 7 digits, and a rise of early and one of ref lay 9 fs apart (at 79.48 ns, in the acquisition swing), so two lines carried the same time. Times are now written with every digit, and changes at the very same time join one line.

Planted fault's layout build failed in CI
   CI on the commit after the loop runs above stopped in ``signoff run signoff/charge_pump.toml``: the ``cascode_bias_swapped`` fault's build (``make -B layout`` in the fault's copy) failed on ``build/gds/vco.gds``. signoff builds the faults side by side, and the kit's PCell library writes each of its modules to ``<temp folder>/<module>_pre.py`` on import and deletes it again, so two ``layout/core.py`` runs started together remove each other's files (``make -B -j4 layout`` in one clone failed 3 times in 6 with "No such file or directory: '/tmp/bondpad_code_pre.py'"). ``layout/core.py`` now imports the kit from a temp folder of its own; ``make -B -j4 layout`` then passed 10 times in 10.

Lock detector path lowercased in CI
   The CI run's clone lay in ``/tmp/ci.DM8y``; ngspice lowercased the d_cosim line, Icarus could not open ``/tmp/ci.dm8y/.../lock_detect.vvp``, and every loop run stopped on the bench's new check instead of reading lock as 0. The d_cosim line now names the compiled detector relative to the run folder, where ngspice runs (``signoff sim signoff/pll.toml loop --corner tt --at band=1 --out build/runs/CapCheck``, a folder with capitals, after the fix).

Lock detector not loaded, and lock read as 0 without an error
   In the scratch runs of the step trial lock never rose, at either step and either tolerance. ngspice had lowercased the path of the lock detector's compiled model in the d_cosim line, and the run folders' names held capitals ('loopA'), so Icarus could not open the file; ngspice printed "Unable to open input file" and ran on with lock held low. The loop bench now stops on that line. The project's own run folders are lowercase, and the runs of the final setting read lock at edge 19.

Extracted core failed its operating point at ss_cold
   With the drawn pump, buffer, VCO and amplifier, the loop's preset runs at ss_cold and 1.08 V failed gmin and source stepping in band 1 at vctrl = 0.716 V and in band 0 at the third preset, while 0.45 and 0.75 V converged; the node voltages went to NaN, and the bench stopped on "Transient op started", as it should. KLU and longer gmin and source stepping failed the same way; 10 GΩ shunts from every node to ground (``rshunt=1e10``, at most 0.1 nA a node) converged at once. The ``vco`` bench then met the same failure at ss_cold, 1.08 V, band 1, in its run just above the target (about 0.73 V), where ngspice fell back to a transient operating point that ran for minutes. The shunts are now among the spice options of ``signoff/pll.toml`` and ``signoff/vco.toml``, so every bench that runs the VCO has them. Runs: ``signoff sim signoff/pll.toml loop --corner ss_cold --at band=B``, ``signoff sim signoff/pll.toml vco --corner ss_cold --at band=1 --at vdd=1.08``, and scratch operating-point runs of the failing preset deck.

VCO bench slope run too short
   At ss_cold, 1.32 V, band 1 (extracted VCO) the ring runs at 0.44 GHz at vctrl = 0.40 V, and the 0.40 V slope run of 12.8 ns held fewer than six clk_out edges, so the row had no figure. The slope runs are 7/(0.45 target) long, which assumed 0.45 of the target at 0.40 V. The bench now counts the rises of each run and runs a slope point again for seven periods of the floor when it has fewer than six, and measures no edge where there are too few, so a missing figure still fails the row (``signoff sim signoff/pll.toml vco --corner ss_cold --at band=1 --at vdd=1.32``: 0.604 V after the fix).

VCO amplifier phase margin 58°
   On the extracted VCO and amplifier, the amplifier loop had 58.3° at ss_cold, 1.32 V and vctrl = 0.80 V, and 63.5° at 1.08 V, with a 20 kΩ zero resistor and a 12 µm Miller capacitor (``vco_amp`` at each corner). The V-to-I device's transconductance, and with it the loop's crossing, is highest at the highest current. Scratch runs of the extracted cell at ss_cold and tt, 1.32 V, with the resistor at 5, 10, 15, 20 and 30 kΩ and the capacitor at 12 to 21 µm square, showed that a larger resistor lowered the margin (31° at 30 kΩ), 5 kΩ gave no clean crossing, and a larger capacitor alone gained 3° at most at ss_cold; 15 kΩ with a 15 µm capacitor gave 72° or more at both. The cell's schematic and its layout were changed together, and the row ``vco_amp_stability`` (60° or more, both supply ends) now guards it.

Static phase offset at ss_hot
   With the second VCO the loop locked at ss_hot, but with fb leading ref by 65.1 ps in band 0 and 76.3 ps in band 1, against 50 ps, and at the moved ``ss_cold`` (1.08 V) by 70.1 ps in band 0. The review traced it to break-before-make switch drives (+29 and +35 ps of net up charge at ss_hot, measured) and to the slower fb edge into the PFD (inferred). Make-before-break drives from one inverter chain and a tapered fb chain in the divider removed both; the offset at the slow corners is now within ±0.7 ps on the extracted core (see the offset split above).

VCO range collapses at 1.08 V
   The first whole run found the VCO unable to reach 98% of 1.25 GHz at ss_hot (1.140 GHz at vctrl = 0.95 V), and vctrl at target was 0.908 V at ss_hot band 0 and above vdd at ss_cold at 1.08 V. The VCO had been checked at 1.2 V and at ss_cold and ff_hot at their own supplies only. A DC sweep at ss_cold and 1.08 V showed the cause: the dense starving legs needed gate drives of 0.80 V (NMOS) and 0.76 V below vdd (PMOS), so the four-device stack of each stage ran out of headroom, while the input device of the V-to-I kept 0.22 V across it. The legs are now three times wider at the same current, as two fingers sharing one drain, the inverter is 1.5 µm over 1 µm, the mirror copies facing vdd are 1 µm long, and the current gain is about 1.6 times higher. See the vctrl_target attempts below for the figures.

vctrl at target spreads over 0.45 V
   The window for vctrl at target is 0.40 V wide (0.40 to 0.80 V), and with the first V-to-I the ring's frequency at a given control voltage depended on corner and supply so much that the spread of vctrl at target over the sixteen corner, supply and band cases was about 0.45 V at any current gain. A higher gain only moved the spread up or down. Three attempts are recorded, the first two schematic, the third extracted, from the ``vco`` bench:

   1. First cut, light degeneration (w = 4 µm, l = 1 µm, 4 kΩ): 0.408 to 0.747 V in twelve cases, 1.143 V at ss_cold band 0 and 0.908 V at ss_hot band 0 at 1.08 V, and not reached at ss_cold and ss_hot band 1 at 1.08 V (first whole ``signoff run``).
   2. Wider shared-drain legs, long mirror copies, 1.6 times the gain: 0.418 to 0.767 V in twelve cases, 0.822 V at ss_cold band 1 at 1.08 V, 0.391 V and 0.371 V at ff_hot band 0 at 1.08 and 1.32 V, and 0.383 V at ff_hot band 1 at 1.32 V (``signoff sim signoff/pll.toml vco --corner C --at band=B`` at each corner). Legs of l = 0.26 µm flattened the curve, decoupling on the mirror gates changed nothing, and starving devices next to the output were linear but three times too slow.

   3. A new V-to-I, forced across rppd by its own amplifier against 0.28 vdd, so that no threshold enters and the current falls as vdd rises (DR-14): 0.463 to 0.734 V in all sixteen cases on the extracted VCO (see the runs above). The row is met.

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
