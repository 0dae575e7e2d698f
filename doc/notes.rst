Design notes
============

Runs and design failures of the first circuit, in the order they were met. Every figure here is from the schematic (transistors with estimated wire loads) unless it says otherwise, and names the run that made it.

Design failures
---------------

Lock detector stalled itself after enable
   In the Icarus testbench lock rose at reference edge 23 instead of 19. The stopped-reference counter in the fb domain counted the synchroniser's own latency after enable as three idle fb edges, declared a stall and cleared the reference domain once. The counter now arms on the first reference edge that reaches the fb domain, and the stall is declared one idle edge early because the synchroniser hides one fb period. Run: ``make logic-test``.

Lock detector counted from an unknown state in d_cosim
   In the ``lock_cosim`` bench lock rose at reference edge 18, one early. The detector's enable was low from time 0, so Icarus saw no falling edge, the asynchronous reset never acted and the fb toggle started unknown, which counted as a hit. The benches now start the detector's enable high and pull it low before the first reference edge, and read lock above 0.75 vdd so that an unknown output (vdd/2 from the bridge) never reads as lock. Run: ``signoff sim signoff/pll.toml lock_cosim --corner tt``, lock at edge 19 after the fix.

PFD reset pulse too long
   The first PFD gave up and down pulses of 552 ps at zero phase error (``pfd_check`` at tt), against about 120 ps in the plan, because its reset path was loaded by oversized wire-load estimates. See the PFD entry below for the fix.
