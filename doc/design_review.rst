Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation.
A second review of the plan added four cases (C1 to C4). The first cut was then reviewed
as a circuit, by runs of its own benches at corners, crossings, codes and seeds beyond the
sign-off configuration (F1 to F7). The redesigned bias and rail plan was reviewed before it
was built, by a reader who had only the specification and that plan, with single-device
runs of the kit models (D1 to D5). Each row gives the failing case,
its severity, the change made, and the bench or test that shows it now. Results are from
the sign-off run named in the datasheet, on the schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Case
     - Failing case
     - Severity
     - Change
     - Shown by
     - Result now
   * - R1
     - The standard PMOS conducts under 1 nA at a source-gate voltage of 0.6 V, so no
       standard-PMOS cell trips at vcm.
     - Fatal
     - Every PMOS that conducts at vcm is pfet_01v8_lvt; the inverter NMOS is
       nfet_01v8_lvt.
     - bias bench
     - Trip error 0.1 mV at typical, 1.1 mV at most over the three corners.
   * - R2
     - Forward body bias alone cannot hold the cells at the fast corner, where the PMOS
       sees 0.72 V at trip.
     - Major
     - The cells run from the internal rail vddi; the wells cover process and
       temperature, and the cell current is let go at the ends of the range.
     - bias bench (rows trip_error, junction_current, forward_bias_hot,
       forward_bias_cold), bias_loop bench
     - Holds the trip point at every corner. At the fast corner vbn reaches 0.41 to
       0.47 V, over the 0.35 V window at 70 C, and the rail loop leaves its range at
       1.32 V (open, listed).
   * - R3
     - Rin and Rf of 1 MOhm put their own pole near crossover.
     - Major
     - Rin = Rf = 400 kOhm of res_high_po, string of 64 x 200 Ohm, Cf matched to C(sum).
     - stability bench
     - Phase margin 65 deg or more at every corner and mode.
   * - R4
     - The well nets are too small to be the dominant pole of their loops.
     - Major
     - MIM capacitors of 15 pF on vbn and 4 pF on vbp; the rail loop is compensated by
       20 pF on vddi.
     - bias_loop bench, startup bench
     - AN 85 deg at typical; start-up within 4 us of the end of the ramp at every
       corner. The slow and fast corners fail bias_loop_margin on range (open, listed).
   * - R5
     - With bodies at the rails the selector reaches megohms above mid-scale at the slow
       corner.
     - Major
     - lvt switches, NMOS length 0.5 um, 24 um wide, upper levels doubled; shared
       selector wells at vdd/3 and 2 vdd/3 from a res_high_po divider.
     - selector bench
     - Worst path 6.7 kOhm and selector share 0.087 LSB at the slow corner.
   * - R6
     - Rf Cf is a pole in the signal path and slows settling.
     - Minor
     - Cf is sized to C(sum) (about 0.15 pF), so Rf Cf stays near 0.07 us.
     - settling bench
     - Full-scale settling under 2 us at the slow corner in low-power mode.
   * - R7
     - A reversed, stuck or half-gain DAC scores 0 LSB against its own end points; a mode
       pin that never reaches the bias passes.
     - Major
     - The inversion lives in the tree wiring alone; the linearity and function figures
       count a failed end-point check as its deviation, and the function figure counts a
       fast-mode idle current under 1.5 times the low-power one.
     - tests/test_dac.py (reversed, stuck, half-gain and mode records), function bench
     - The tests pass; the function bench reads a mode ratio of 1.7.
   * - R8
     - A DC run settles on the balanced point of a latching load.
     - Major
     - Every linearity and offset run, mismatch samples included, ends with a small step
       that the output must follow and return from.
     - linearity and offset benches, tests/test_dac.py (latched record), planted fault
       cross_pair_strong
     - No sample latched. With the cross-coupled pair doubled, the offset bench reads
       999 mV in low-power mode and the offset row fails.
   * - R9
     - A PMOS replica in the deep n-well shorts vbp to vdd.
     - Fatal
     - The deep n-well holds NMOS only; every PMOS on vbp sits in its own n-well.
     - LVS of the drawn amplifier
     - Not drawn yet (listed).
   * - C1
     - Body bias alone cannot give the current ratio between fast and low-power mode;
       both modes draw nearly the same.
     - Major
     - Every OTA inverter is split into always-on units and units that run in fast mode
       only, on switched rails; the replica unit count switches with the set resistor, so
       current per unit and well bias are alike in both modes.
     - supply and function benches
     - 35.0 uA fast and 20.9 uA low-power at typical, ratio 1.7.
   * - C2
     - Loop AP runs to the end of its range at the slow and fast corners, and nothing
       limits vbp.
     - Major
     - AP is a non-inverting stage of gain 4/3 fed from offset set-resistor legs, so the
       current is only partly regulated and vbp stays inside AP's range.
     - bias_loop bench (range of AP measured in the bench)
     - vbp at least 70 mV inside AP's range at every corner and mode.
   * - C3
     - The rail loop has no headroom at 1.2 V, so its row reads 0 degrees by
       construction.
     - Major
     - The vddi target is 1.15 V, below the minimum supply.
     - bias_loop bench
     - The pass gate sits 245 mV or more inside AR's range at the typical and slow
       corners. At the fast corner (1.32 V, light load) it leaves the range, and the
       slow corner's margin is under 55 deg (open, listed).
   * - C4
     - The startup bench passes a macro that starts into a wrong state.
     - Major
     - The bench loads code 42 and prints a failing time unless the settled output is
       within 1 LSB of that code's DC value in the same mode and the idle current is
       within 10 % of the same core's.
     - startup bench, tests/test_waves.py (stuck and wrong-mode records)
     - Met at every corner and mode; the tests pass.
