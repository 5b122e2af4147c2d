Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation.
A second review of the plan added four cases (C1 to C4). The first cut was then reviewed
as a circuit, by runs of its own benches at corners, crossings, codes and seeds beyond the
sign-off configuration (F1 to F8). The redesigned bias and rail plan was reviewed before it
was built, by a reader who had only the specification and that plan, with single-device
runs of the kit models (D1 to D5). The signed-off first release was reviewed as a circuit
(G1 to G6), and the plan for the releases after it by a reader who had only the
specification and that plan (P1 to P5). The changes made for the mode-change glitch (the
network in front of inp, the feedforward onto the pass gate and the mode gate with its
dummies) were reviewed the same way (M1 to M3); that review ran after the changes were first
built and simulated, and its findings were answered with runs of the built netlist. The
plan for the offset trim, the low-power unit split and the power-down was reviewed before
it was built, by a reader who had only the specification and those sections, with hand
calculations and single-device runs of the kit models (T1 to T9). The trim and power-down
release was reviewed as a circuit; this table holds the findings that the following release
answers (H1, H2, H8 and H9), with those of the review of its plan (Q1 to Q3). The split of
the amplifier's inp side that answers H1 was reviewed before it was built, by a reader who
had only the specification and that section, with runs of a reduced circuit and of the kit
models (S1 to S6). X1 is a miss that a run found while that release was built, and it is still
open. X2 narrows three statements of the datasheet. Each row gives the failing case, its
severity, the change made, and the bench or test that shows it now. Results are from the
sign-off run named in the datasheet (every drawn block from its extraction, at the three
corners and at the crossings), unless a row says otherwise.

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
     - Trip error 0.07 mV at most over the three corners.
   * - R2
     - Forward body bias alone cannot hold the cells at the fast corner, where the PMOS
       sees 0.72 V at trip.
     - Major
     - The cells run from the internal rail vddi; the wells cover process and
       temperature, and the cell current is let go at the ends of the range.
     - bias bench (rows trip_error, junction_current, forward_bias_hot,
       forward_bias_cold), bias_loop bench
     - Holds the trip point at every corner, with vbn at 0.28 V at the fast corner, inside
       the 0.35 V window. The skew crossings are open (F3, D1, D2).
   * - R3
     - Rin and Rf of 1 MOhm put their own pole near crossover.
     - Major
     - Rin = Rf = 400 kOhm of res_high_po, string of 64 x 200 Ohm, Cf matched to C(sum).
     - stability bench
     - Phase margin 74 deg or more at every corner and mode, on the extracted amplifier.
   * - R4
     - The well nets are too small to be the dominant pole of their loops.
     - Major
     - MIM capacitors of 15 pF on vbn and 4 pF on vbp; the rail loop is compensated by
       20 pF on vddi.
     - bias_loop bench, startup bench
     - Every loop has 63 deg or more at the three corners; start-up within 6 us of the
       end of the ramp at every corner.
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
     - Cf is sized to C(sum), about 0.3 pF since the unit grew (F4), so Rf Cf stays near
       0.13 us. The model carries Rin, Rf, Cf and C(sum).
     - settling bench, make model-settling
     - Full-scale settling 1.26 us at most in fast mode and 2.64 us in low-power mode, at the
       slow corner; the model settles within 19 % of the transistors at every corner and mode.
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
     - The drawn strumdac_amp matches its schematic in LVS. With one replica PMOS moved
       into the deep n-well (planted fault pmos_in_deep_nwell), LVS fails: vdd takes a
       pfet_01v8_lvt body.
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
     - The pass gate sits 106 mV or more inside AR's range at every corner and crossing
       since the rail loop's redesign (F1, F2).
   * - C4
     - The startup bench passes a macro that starts into a wrong state.
     - Major
     - The bench loads code 42 and prints a failing time unless the settled output is
       within 1 LSB of that code's DC value in the same mode and the idle current is
       within 10 % of the same core's.
     - startup bench, tests/test_waves.py (stuck and wrong-mode records)
     - Met at every corner and mode; the tests pass.
   * - F1
     - The rail loop oscillates at ss, 1.32 V, 0 C (vddi 91 to 115 mV peak to peak), and the
       bias bench's averages hid it.
     - Major
     - AR is an NMOS-input leaf, the pass device is 40 um wide, and a 2 pF MIM capacitor
       from the pass gate to vdd makes the gate the dominant pole. The bias bench prints
       vddi's peak-to-peak swing after start-up, with its own row at 1 mV.
     - bias and bias_loop benches at the corners (rail_ripple, bias_loop_margin) and in the
       crossing configuration
     - vddi swings 6 uV peak to peak at most over the three corners and thirteen crossings; AR has 63 deg or more wherever it was run.
   * - F2
     - AR cannot raise the pass gate to its level at 1.32 V and light load (134 mV short at
       the fast corner).
     - Major
     - AR is the NMOS-input, PMOS-mirror leaf strumdac_biasamp_n, whose output reaches
       within about 0.15 V of vdd; the bias_loop bench sweeps that leaf's own range.
     - ar_range at the corners and crossings
     - The pass gate sits 106 mV or more inside AR's range at the three corners and 112 mV or more at the crossings.
   * - F3
     - vbn alone cannot absorb P/N skew: the trip point is 35 mV off at sf, vbn reaches 0.58
       V at fs.
     - Major
     - The unit's NMOS is nfet_01v8 (body effect on the trip point -0.20 V/V against -0.12,
       and a third of the temperature spread); AP is an NMOS-input stage with a wide mirror
       so that vbp reaches closer to vdd. The skew corners are still beyond the wells'
       authority.
     - bias and bias_loop benches in the crossing configuration, sf and fs at 0, 27 and 70 C
     - The trip point is within 18.2 mV of vcm at every corner and crossing, and both wells stay inside their ranges and windows at the three corners. At sf, sf_cold and sf_hot AN sits below its floor; at fs and fs_hot vbn exceeds its window (0.486 V at 27 C, 0.440 V at 70 C) and the junction current reaches 1.04 % at fs_hot (open, listed).
   * - F4
     - The offset margin rests on a minimum-width NMOS: sigma 6.9 mV, worst sample 21 mV.
     - Major
     - The unit is nfet_01v8 1.5/3 um with pfet_01v8_lvt 2.5/2.5 um, about twice the gate
       area, and Cf is re-matched to C(sum). The Miller capacitor grows to 3 pF for the
       lower internal poles.
     - offset and offset_sigma (40 samples) in sign-off, and make mismatch
     - Offset sigma 3.06 mV in low-power and 1.88 mV in fast mode at typical over 40 samples, worst sample 6.94 mV (sign-off run); 3.18 mV at most at the slow and fast corners (make mismatch). The 3 mV stretch row is met in fast mode only.
   * - F5
     - The output moves by up to 0.8 LSB when the mode changes at code 63, and no bench sees
       it.
     - Major
     - Eight of the sixteen output units stay on in low-power mode, and a 6.4 kOhm unit at
       the sum end of Rf is shorted in fast mode, which evens the end-point gain of the two
       modes. The stability bench reports the loop gain at codes 0, 32 and 63.
     - mode bench (row mode_shift at 0.5 LSB) at the corners and crossings, stability bench
     - The output moves 0.39 LSB at most at the three corners and 0.44 LSB at the crossings; the loop gain at 10 Hz is printed for codes 0, 32 and 63.
   * - F6
     - The synthesis reads an absolute kit path, and the cell mapping stops on a tie cell's
       idle output.
     - Minor
     - make links the Liberty from PDK_ROOT into build/ctrl; scripts/ctrl_to_spice.py gives
       an idle output pin a net of its own and still fails on an open input.
     - tests/test_ctrl_to_spice.py
     - The three tests pass.
   * - F7
     - make test fails on a fresh machine without pytest.
     - Minor
     - make builds build/venv with numpy, scipy, matplotlib and pytest where it is missing;
       .ci/run calls make all, make test and make signoff.
     - make test in a clean clone with an empty HOME (the CI run)
     - The CI run in a clean clone with an empty HOME built the environment and passed its 38 tests.
   * - F8
     - A logic netlist with a constant (the planted fault load_gate_bypassed ties the clock
       gate's enable high) gets a conb_1 whose idle pin Yosys leaves out of the netlist, and
       the cell mapping stops on it.
     - Minor
     - scripts/ctrl_to_spice.py reads each kit cell's output pins from the typical Liberty
       and gives an output left out of the netlist a net of its own; an input left out
       still stops it.
     - tests/test_ctrl_to_spice.py (tie cell with the pin left out, with and without the
       Liberty's directions)
     - The six tests pass; the fault's netlist maps.
   * - D1
     - fs at 70 C needs vbn of about 0.6 V, 58 % of the cell current in junction current.
     - Fatal
     - sf and fs at 0 and 70 C are crossings in CI. No further trip control was added: a
       share of vbn into the rail divider would need tens of MOhm and raises vddi toward the
       supply. The amplifier's own rows are judged at those crossings.
     - crossing configuration, sf_hot and fs_hot
     - The amplifier's rows hold at fs_hot (INL 0.24 LSB, phase margin 80 deg or more, mode change 0.36 LSB); the well rows stay open there (listed).
   * - D2
     - sf is out of AN's range at every temperature; the trip point is 22 mV low with AN at
       its floor.
     - Major
     - As D1. The N/P ratio moves both skew corners the same way and cannot split them.
     - crossing configuration, sf, sf_cold and sf_hot
     - The trip point is 11 to 12.6 mV low at the sf crossings, within its 20 mV row; an_range and bias_loop_margin stay open there (listed).
   * - D3
     - AP's and AR's NMOS-input leaf tops out near vdd - 0.15 V, so fp cannot fall below
       about 0.1 V at 1.2 V.
     - Major
     - AP has its own leaf with a four times wider PMOS mirror (strumdac_wellamp_n); the
       plan no longer claims reverse bias at 1.2 V.
     - ap_range and ar_range at the corners and crossings
     - AP sits 60 mV or more inside its range at the three corners, and 2 to 107 mV beyond its top at ff, 1.2 V, 70 C, ff, 1.32 V, 70 C (resistors high), fs and fs_hot (open, listed).
   * - D4
     - AN's margin depends on its gm through the replica's gain of about 30; the plan's rule
       on the pole of vbn does not bound it.
     - Major
     - vbn carries 22 pF; the loop's own margin is the criterion, in the bias_loop bench at
       every corner and crossing.
     - bias_loop_margin at the corners and crossings, startup bench
     - With 300 kOhm in each source of AN's input pair, AN has 73 deg or more wherever it is inside its range, including the cold crossings at 1.32 V (45 deg before).
   * - D5
     - The pass stage's gain spreads from 0.24 to 1.16, and the vddi pole falls to 1.5 MHz
       at ff, 1.32 V, 0 C in low-power mode.
     - Major
     - The gate capacitor was sized with that crossing in the crossing configuration
       (ff_hi_cold); vddi now carries 10 pF, which raises the vddi pole.
     - bias_loop bench at ff_hi_cold and ss_hi_cold
     - AR has 63 deg or more at ss_hi_cold and ff_hi_cold and every other crossing.
   * - G1
     - End-point gain 1.3 to 2.6 % high and code 0 0.5 to 0.93 LSB low at the three
       corners, hidden by the end-point checks.
     - Major
     - Rf's trim units retuned on the extracted gain network (rmode in series, rpar across
       it in fast mode); rows zero_error and gain_error; spread over the mismatch samples
       from make mismatch.
     - transfer bench, rows zero_error and gain_error at the three corners in both modes
     - Gain within 0.33 % (0.5 %) and code 0 within 0.16 LSB (0.25 LSB) at the three
       corners in both modes, every block extracted.
   * - G2
     - A mode change throws out by 17.7 mV at typical, and 41.9 mV at the fast corner,
       unmeasured.
     - Major
     - Mode bench switches both ways and prints peak and recovery; row mode_glitch in both
       configurations. Mode gate with dummies, inp behind 400 kOhm and 1 pF, feedforward
       onto the pass gate (design notes).
     - mode bench, row mode_glitch at the three corners and the thirteen crossings
     - 10.0 mV at most over the corners (every block extracted), 11.4 mV over the
       crossings (schematic), against 12.5 mV.
   * - G3
     - A 1.2 to 1.32 V supply step in 1 us moves out by up to 12.2 mV, unmeasured.
     - Major
     - supply_step bench and row at codes 0 and 63 in both modes; inp's network also filters
       the vcm pin.
     - supply_step bench, row supply_step at the three corners
     - 6.9 mV at most (slow, code 63, low-power).
   * - G4
     - The note on the low-power offset blames AN's gain without a run.
     - Minor
     - The note now says that the cause has not been isolated and names both candidates.
       Keeping every input unit on in low-power mode was reviewed with the trim (T8) and not
       built, since each way of making it breaks a row or is untried; each mode has its own
       trim code instead.
     - design notes, review row T8, offset rows in both modes
     - Not built. The stretch row offset_sigma is printed for both modes.
   * - G5
     - The loop measurement scores a loop that never reaches unity as 180 deg, so a dead
       amplifier passes phase_margin.
     - Major
     - Such a loop scores 0 deg. AP's loop, below unity by design, is declared with a floor
       of 0.2 on its DC loop gain and passes only above it.
     - tests of measure/loop.py (dead loop, declared loop above and below its floor)
     - Tests pass; AP reads a DC loop gain of 0.47 to 0.64 at the three corners.
   * - G6
     - CI had no room for the next blocks: 25 to 29 minutes and about 140 CPU-minutes.
     - Major
     - Configurations run side by side, each under GNU time; a CPU table per bench from the
       run folders; the selector, and since the trim release the amplifier, string and trim,
       simulated from the netlists that their layout scripts extract.
     - README's CPU table and the clean-clone run under /usr/bin/time -v
     - 31.2 minutes wall and 207.7 CPU-minutes on 8 cores with the trim and power-down
       benches (budget 30 minutes and 200).
   * - P1
     - A 5-bit trim pins its step at exactly 1 mV.
     - Major
     - Plan: 6-bit trim, 0.7 mV nominal step, better of the two codes at the sign change.
     - trim bench, rows trim_step, trim_range and trim_residual
     - 6-bit trim, step 0.66 to 0.68 mV on average at every corner, mode and temperature, range
       20.4 mV or more each way, residual 0.34 mV at most over 40 samples in each mode (trim
       bench, extracted, run of the trim branch).
   * - P2
     - One trim code cannot hold both modes.
     - Major
     - Plan: one code per mode, loaded with the mode.
     - trim bench, rows trim_residual and trim_drift in both modes
     - Built: a load takes code, fast, en and trim together; each mode is searched and judged
       with its own code.
   * - P3
     - In power-down vrefh drives about 1.1 uA into out's pull-down.
     - Major
     - The register gates the selector's root level with en (T4), and the string is opened
       between the vrefh pin and t64 by 48 pfet_01v8_lvt fingers of 20 um.
     - powerdown bench, row pd_reference_current at codes 0, 32 and 63
     - 6.7 nA at the fast corner (the string switch leaking), under 1.1 nA at typical, against
       10 nA.
   * - P4
     - The selector's well divider stays on, and opening it at one end forward-biases a
       well.
     - Major
     - An nfet_01v8_lvt of 4 um opens the divider one segment above vsn; vsn rests at vss and
       vsp at vdd.
     - powerdown bench, rows pd_current_typical and pd_wells; fault divider_switch_shorted
     - The planted fault that shorts the switch draws 943 nA at typical against 100 nA and is
       caught.
   * - P5
     - The CI budget cannot take the plan as written.
     - Major
     - As G6; longer sweeps stay make targets (mismatch, model-settling, model-yield).
     - README's CPU table
     - As G6, with the trim and power-down benches in it; the whole-macro bench is not built
       yet. make trim-sweep holds the trim's longer sweeps.
   * - M1
     - inp's network (400 kOhm, 1 pF) does not match sum's (200 kOhm, about 0.43 pF), so by a
       linear model with ideal common-mode rejection it cancels only about 55 % of a common
       kick and leaves a tail of the opposite sign.
     - Major
     - None. Runs of copies of the extracted amplifier with ideal elements in place of the
       network swept it from 200 kOhm to 1.6 MOhm and 0.15 to 2 pF; 200 kOhm and 0.33 pF left 10.2 mV at typical code 32 and 10.9 mV at the
       fast corner, against 4.4 and 8.6 mV with 400 kOhm and 1 pF, because the joining units
       do not reach both inputs alike in time.
     - mode bench at the corners and crossings
     - As G2.
   * - M2
     - The feedforward transistor's kick grows with temperature faster than the pass
       device's need (1.9 to 3.8 fC a mV over the corners), and overshoots at 70 C.
     - Minor
     - None built: a MIM would hold the kick constant but does not fit the block's area row.
       The length was set by the mode bench at both ends of the fast corner's codes.
     - mode bench, row mode_glitch at the hot crossings
     - tt_hi_hot 10.0 mV, fs_hot 11.4 mV, within 12.5 mV.
   * - M3
     - In fast mode the inverted feedforward transistor puts 0.3 pF from drive to vss, so a
       supply step reaches the pass device's gate-source voltage more directly.
     - Minor
     - None.
     - supply_step bench
     - As G3.
   * - T1
     - The coarse trim tree carries the vcm tap's imbalance current, up to 22 nA at the end
       codes. Gates of 4 um (three in series, 158 kOhm at ss and 0 C) make the step from code
       7 to 8 negative, and 1 um gates shorten the range to -12.6 and +13.9 mV.
     - Major
     - Coarse tree of lvt gates of at least 30 um, under 24 kOhm at the slow corner, which
       keeps the boundary step above 0.54 mV.
     - trim bench, rows trim_step and trim_range at the three corners
     - Partly closed. The mean step and the range hold (0.66 to 0.68 mV, 20.4 mV). The single
       step across a coarse boundary is 0.49 to 0.50 mV at typical, 0.43 mV at the slow corner
       and 0 C and 0.30 mV in the worst sample, because pinning the vcm tap moves the string
       current by about 1 % a coarse step; wider gates do not change it. The residual after the
       search is unaffected.
   * - T2
     - vtrim adds up to 32 string units and both trees (0.15 to 0.3 MOhm at the slow corner)
       to inp's 400 kOhm, and the added resistance moves with the code.
     - Minor
     - None in the plan; the mode bench is also run at codes -32 and +31 at the slow corner.
     - mode bench at the slow corner, code 32, trim codes -32 and +31 (copies of the bench deck
       with the trim lines changed)
     - mode_glitch 4.37 mV at -32 and 4.67 mV at +31, against 3.81 mV at trim code 0 and 12.5
       mV.
   * - T3
     - A load that changes the mode also changes the trim code. The offset changes at once
       but the new code reaches inp through its 0.4 us filter, so out moves by up to about
       21.6 mV for a 3-sigma difference between the modes' offsets.
     - Major
     - None built: keeping the input units on in both modes would make the two offsets
       alike (see T8). The datasheet states the transient, and mode_glitch is judged at
       trim code 0.
     - datasheet, section on the mode pin
     - Open.
   * - T4
     - Switches at the sum ends of Rin and Rf cannot both match and fit the C(sum) cap: 4 um
       lvt gates mismatch by 13.5 kOhm sigma at ss and 0 C (3.4 % of gain), and gates wide
       enough to match add about 0.27 pF at sum.
     - Major
     - No switch at sum. The register gates the selector's root level with on, so Rin
       floats and Rf holds sum at out's level; the string is opened at its vrefl end.
     - powerdown bench, row pd_reference_current; gain configuration, C(sum)
     - Built. C(sum) of the network is 0.136 to 0.150 pF, as before the power-down.
   * - T5
     - The pass device leaks 0.22 uA at ff, 1.32 V and 70 C with its gate at vdd, which
       holds vddi near 0.5 V through its divider and can lift out above 10 mV.
     - Major
     - An nfet clamps vddi to vss while off.
     - powerdown bench, rows pd_current_fast and pd_out at the fast corner
     - Built: 320 nA and 0.04 mV at the fast corner, code 0 (extracted, single run).
   * - T6
     - The trim string's top switch forward-biases its n-well if the well sits on vddi.
     - Minor
     - Its n-well is on vdd.
     - powerdown bench, row pd_wells
     - Built; the wells stay reverse-biased at every corner run.
   * - T7
     - A search in halving steps from code 0 reaches -31 to +31 only.
     - Minor
     - One more step reaches -32.
     - tests of measure/trim.py (a curve that needs -32)
     - Built; the test passes.
   * - T8
     - Of the ways to keep every input unit on in low-power mode, all units on with eight
       output units exceeds supply_lp (about 27 uA), and split load units do not fit the
       amplifier's area row (469 um2 left). Four output units were rejected on the first
       cut's mode_shift figure, measured before the gain network's mode unit evened the two
       modes, so that rejection is not shown; lowering the low-power cell current by about
       12 % with the mode resistor is untried and risks AN's floor at the fast corner.
     - Major
     - None in this release: the first release's unit split stays, and each mode has its own
       trim code.
     - offset rows in both modes, stretch row offset_sigma
     - Open.
   * - T9
     - vbn starts from 0 V on 22 pF at wake-up, so AN must source about 2.2 uA to bring it
       up within half of the 10 us fast-mode budget.
     - Minor
     - None in the plan; the wake bench measures it.
     - wake bench, rows wake_fast and wake_lp at the three corners
     - wake_fast 8.0 us at the slow corner (extracted), against 10 us.
   * - H1
     - A load that changes the mode also changed the trim code, so out of a trimmed part moved
       by twice the difference of the two modes' trim voltages for about a microsecond (about
       12 mV for a sample with codes 11 and 2); mode_glitch was judged at trim code 0 only.
     - Major
     - The fast-only input pair takes its gates from a trim node of its own (inpf), fed by a
       second trim block; neither node is switched, and each mode's code has its own register.
     - trim glitch bench, rows mode_glitch_trimmed, mode_glitch_trimmed_corners and
       mode_shift_trimmed
     - mode_glitch_trimmed 5.28 mV at most over 40 samples at typical; 9.18 mV at most over
       samples 1 to 8 at the slow and fast corners (slow, sample 2); mode_shift_trimmed
       0.20 LSB at most.
   * - H2
     - The string's power-down switch (lvt, gate at vdd) leaked 905 nA from vrefh to vrefl at
       fs, 1.2 V, 70 C and 251 nA at ff, 1.2 V, 70 C, against 10 nA; no configuration ran the
       power-down benches there.
     - Major
     - Standard-vt switch at 0.18 um, 168 fingers of 20 um, its n-well on vrefh; the
       crossings configuration runs the powerdown bench at its five 70 C crossings.
     - powerdown bench, rows pd_reference_current and pd_current_fast at the 70 C crossings;
       pd_switch_share at the three corners
     - 0.40 nA at fs, 1.2 V, 70 C and 2.47 nA at most over the five 70 C crossings (sf_hot),
       against 10 nA; vdd current while off 968 nA at most (fs_hot), against 1 uA;
       pd_switch_share 0.090 % at most (slow).
   * - H8
     - The merged extractions wrote parallel fingers as one kit device with m=, which ngspice
       gives one mismatch draw for all copies, so the mismatch rows judged another circuit.
     - Major
     - Extractions keep every finger as its own device; the selector's fingers are joined
       into one device of the summed width with nf fingers; the layout build refuses an
       extracted kit mosfet under m=.
     - offset rows, offset_sigma and inl_yield on the corrected extractions
     - offset_sigma 3.02 and 2.09 mV in low-power and fast mode at typical (3.36 and 2.05 mV
       on the m= extraction, same seeds, design notes); worst offset 8.05 mV; inl_yield 40
       of 40 in both modes at the slow corner.
   * - H9
     - On the extracted blocks the untrimmed mode change peaked at 13.95 mV at fs, 1.2 V,
       70 C and 12.97 mV at ss, 1.2 V, 0 C with resistors low, at crossings that ran only the
       amplifier's schematic.
     - Major
     - The crossings configuration simulates every drawn block from its extraction; the fast-only units join and leave in two steps about 0.4 us apart, behind a
       delayed copy of mode, with the pass gate's feedforward split the same way.
     - mode bench, rows mode_glitch and mode_shift at every crossing
     - mode_glitch 7.87 mV at most over the 13 crossings and codes 0, 32 and 63 (sf_cold,
       code 63), where fs, 1.2 V, 70 C read 13.7 mV before; mode_shift 0.446 LSB at most
       (ss_lo_cold_rlow, code 63).
   * - Q1
     - With a trim register per mode, both held code 0 after reset, so the first entry into
       a mode threw out by the whole trim voltage of that mode.
     - Major
     - A load with en = 0 writes the register that its fast input selects without waking the
       macro, so both codes are written before the first wake; the datasheet gives the
       sequence, and the bench follows it from reset through the logic.
     - trim glitch bench (its first entry into low-power mode is the first after reset);
       logic bench and reset test
     - The bench's first edge is the first entry into low-power mode after reset: 4.06 mV at
       most at typical over 40 samples; the logic bench and the reset test end with no
       failure.
   * - Q2
     - Switching inp between two settled trim nodes would leave about 22 % of their
       difference on inp by charge sharing with its 0.28 pF.
     - Major
     - Neither trim node is switched.
     - trim glitch bench
     - No switch stands at inp or inpf (spice/strumdac_amp.spice).
   * - Q3
     - A trimmed row at typical alone would pass a fix that fails at the fast corner, where
       the untrimmed glitch left 1.2 mV.
     - Major
     - The trimmed row also runs at the slow and fast corners on the first 20 samples, which
       hold the four whose codes differ most between the modes at typical.
     - row mode_glitch_trimmed_corners
     - 9.18 mV at most over samples 1 to 8 at the slow and fast corners. At typical the codes
       of samples 3 and 10 differ most (10 steps), then samples 39 (9) and 27 (8); the first
       eight hold sample 3 only.
   * - S1
     - With inpf alone carrying the fast-only pair's kick, the fast-to-low-power edge rose at
       fs, 1.2 V, 70 C from 13.51 to 15.52 mV (code 0) and from 8.77 to 11.54 mV (code 32) in
       the review's reduced circuit, and at every skew corner but ff, 1.32 V, 70 C; the
       capacitor on inpf made no difference.
     - Fatal
     - 2 pF joins inp and inpf, with 0.5 pF from each to vss; the fast-only units join and leave in two steps (H9).
     - mode bench at the corners and crossings, trim glitch bench
     - mode_glitch 7.36 mV at most at the three corners and 7.87 mV at the crossings;
       trimmed 9.18 mV at most.
   * - S2
     - The new resistor, capacitors and tracks would take the amplifier past its 50,000 um2
       (at least 50,840 um2 by the layout script's rules).
     - Major
     - inpf's 360 kOhm lies in the fast trim block, the AN tail resistors share a chain and
       the resistor chains stand 1.5 um apart.
     - row amp_area
     - amp_area 49,526 um2.
   * - S3
     - The trimmed row would pass a logic that writes the trim into the register of the mode
       already held, since most samples' codes differ by a few mV only.
     - Major
     - Planted fault trim_register_by_held_mode, which the logic bench catches; the trim
       glitch bench also prints the settled shift between the modes (row mode_shift_trimmed).
     - fault trim_register_by_held_mode (logic bench), row mode_shift_trimmed
     - The planted fault fails logic_bench (956 failures over the RTL and netlist runs);
       mode_shift_trimmed 0.20 LSB at most.
   * - S4
     - The fast mode does not weight inp and inpf half and half: inpf 0.52 to 0.58 and inp
       0.45 to 0.49 over the skew corners, temperatures and supplies.
     - Minor
     - The architecture gives the measured weights; the fast code is searched with the
       low-power code held, so the weights set only the step.
     - trim bench, rows trim_step and trim_range in fast mode
     - trim_step 0.66 to 0.71 mV and trim_range 20.45 mV or more in both modes at the three
       corners.
   * - S5
     - A 2.76 um unit is only 1.66 times the 1.38 um unit, because of its contacts, so the
       fast step and range would not be twice the low-power block's.
     - Minor
     - Units of 3.73 um (2.0008 times at tt), Rtop and Rbot of 36 and 40 segments with 4 and
       8 units.
     - trim bench, rows trim_step and trim_range
     - As S4.
   * - S6
     - A part woken with en = 1 before its fast code is written enters fast mode for the first
       time with code 0 there; the bench's CPU time was not stated.
     - Minor
     - The datasheet makes the two loads with en = 0 the required sequence; the README gives
       the bench's CPU time.
     - datasheet, Offset trim; README, CI
     - Stated there.
   * - X1
     - Found while the string's switch was redesigned: at sf, 1.2 V, 0 C in low-power mode
       copies of the transfer deck (model corner changed, schematic string) read a zero error
       of 0.475 LSB and a gain error of 1.37 %, against 0.25 LSB and 0.5 %; the earlier switch
       gave 0.452 LSB and 1.335 %, and fast mode reads 0.217 LSB and 0.365 %. No configuration
       runs the transfer bench at the crossings.
     - Major
     - None yet.
     - None: the crossings configuration has no transfer rows.
     - Open.
   * - X2
     - The datasheet claimed its zero and gain errors for reference sources below 100 Ohm, and
       the settling rows after a trim load and soon after a wake.
     - Minor
     - Statements narrowed.
     - datasheet, Operating conditions, Power-up and mode change, Offset trim
     - Stated there.
