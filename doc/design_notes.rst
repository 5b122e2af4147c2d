Design notes
============

Each entry records a failure met while the first cut was built, its cause and the fix.
Figures are from block benches at the typical corner on the schematic unless stated.

Standard PMOS in the bias reference
-----------------------------------

The resistor-fed tail diode of the loop amplifiers was first a pfet_01v8. Its threshold is
near 1 V at the typical corner, so the diode settled at 0.15 V and the tails carried 0.1 uA,
and a standard pass device could not carry the amplifier's current. The diode, the tails and
the pass device are now pfet_01v8_lvt.

Mode switch in the replica source
---------------------------------

The fast-mode replica units were first switched by an NMOS in their drains, with its source
near vcm. The switch starved those units (0.55 uA instead of 0.9 uA), and vbp differed by
55 mV between the modes. PMOS drain switches gated by mode_b replaced it, and the two modes
now agree within 3 mV.

Plain set resistor with a high-gain AP
--------------------------------------

A set resistor from the replica drain to vss, compared with vcm, gives AP a gain of one or
more from the drain to vbp. No forward bias inside the window restores the typical current
at the slow or fast corner, so such a loop rails there. Each replica unit now feeds a leg of
two units from vddi and one to vss, a 0.46 V source behind 290 kOhm, and AP is a
non-inverting stage of gain 4/3. The current is then only partly regulated, and vbp moves
about 0.15 V for a doubling of the cell current.

Whole-unit loads in the input stage
-----------------------------------

With the diode and cross-coupled loads built of whole unit cells, the difference between
them is at least one unit, which held the first-stage gain near 2 and the low-power LSB
error to -5.8 %. The loads are now equal in count, and a res_high_po of about 800 kOhm
between o1 and o2 sets a fractional differential load, so that the pair sits at about 0.85
of the diodes.

Shared fast-mode rail
---------------------

One switched rail for every fast-only unit floated in low-power mode and coupled o1, o2 and
out through the units' junctions (low-power INL 0.34 LSB). Each output node now has its own
switch pair (INL 0.20 LSB in the OTA bench).

Output stage too weak for pole splitting
----------------------------------------

With 10 pF on the output, the output stage's gm over the load was below the input stage's
gm over Cc, so a 2.3 pF Cc gave a crossover of only 0.8 MHz in fast mode. The output stage
now has 16 units in fast mode and Cc is 1.6 pF.

Transmission-gate resistance at the slow corner
-----------------------------------------------

A 4 um / 4 um gate at a mid-scale tap at ss and 0 C is about 12 kOhm, since both devices sit
near threshold at that tap. The leaf is now 24 um / 24 um, and the upper levels of the tree
use two or four leaves in parallel (168 leaves for the 126 switches), for a worst path of
6.75 kOhm.

Reset in the logic bench
------------------------

With rst_n low from time 0, Icarus never sees a falling edge on the asynchronous reset, and
the flip-flops stay unknown. The bench now drives rst_n from 1 to 0 after time 0.

Gated-clock count during reset
------------------------------

The first logic testbench held load high during reset and expected no edge on the gated
clock, so it reported one failure on the RTL and one on the netlist. The clock gate passes
every edge while load is high, reset or not, and only the registers ignore it. The bench now
expects that edge and checks that the outputs stay at their reset values.

Hold repair on load in the stock flow
-------------------------------------

The first flow run stopped in the clock-tree step with RSZ-3009 (insert_buffer failed on
load). The clock gate was marked dont_touch to keep it a dlclkp_1, and the resizer then found
no load on the net from the pin load when it tried to add hold delay ahead of the gate, whose
hold slack at the fast corner (44 ps) was below the 0.1 ns margin. The gate is now kept at its
size by placing dlclkp_2 and dlclkp_4 on the dont_use list, and only the selector and mode
drivers are dont_touch. The run script checks that every kit cell of the RTL is still in
place after routing.

Hold at the slow corner
-----------------------

Before the clock tree was built, hold slack from code to the registers was -0.94 ns at the
slow corner and -0.18 ns at the fast corner, with zero minimum input delay. The clock reaches
the registers through the clock gate (0.79 ns at ss_n40C_1v28) while the data arrive
directly. The flow now repairs hold at both corners with eight dlygate4sd3_1 cells on code,
fast and load, which gives 0.27 ns of hold slack at the fast corner and 1.58 ns at the slow
one.

Mapping a netlist with a tie cell
---------------------------------

With the clock gate's enable tied high (the planted fault load_gate_bypassed), Yosys adds a
conb_1 whose LO pin it leaves out of both the connections and the port directions of the
JSON netlist. scripts/ctrl_to_spice.py then stops on that pin, so `make ctrl` fails on such a
netlist. The script now reads the output pins of every kit cell from the typical Liberty and
gives an output that the netlist leaves out a net of its own, as it already did for an idle
output that the netlist names. An input left out still stops it. The fault is still built
with the Verilog netlist alone, since its logic bench needs nothing more.

End-point LSB in low-power mode
-------------------------------

The first sign-off run had inl_yield at 0.925 in low-power mode at the slow corner. Three of
the 40 samples had an end-point LSB 5.2 to 5.7 % low, so their end-point check failed, while
their INL was near 0.25 LSB. Three effects add up: Rin sees the string's and selector's
source resistance (about 6 kOhm), the reference pins drop 6 mV each through their 100 Ohm,
and in low-power mode the four output units left on lost gain near the top of the range,
because Rf loads them (code 63 came out at 0.95 to 0.97 V). Rf now has a 16 kOhm unit in
series, and six output units stay on in low-power mode. Over the same 40 samples the LSB is
now 2.9 % low to 0.4 % high (signoff sim of the linearity bench, slow corner, low-power mode,
schematic), at 1.5 uA more low-power current.

Function bench run time
-----------------------

The first function bench ran 160 us with clk at 10 MHz throughout and did not finish within
20 minutes, because every clock edge holds the time step down in a circuit of about 1,500
devices. The clock now runs in bursts of three pulses around each load, and the windows are
3 us in fast mode and 6 us in low-power mode, for 72 us in about 5 minutes.

The entries below were met while the bias network was redesigned and the amplifier drawn.
Figures are from `signoff sim` runs of single benches on the schematic unless an entry says
extracted.

Rail loop oscillation at high supply and cold
---------------------------------------------

At ss, 1.32 V, 0 C the first cut's vddi swung 94 mV peak to peak in low-power mode and
119 mV in fast mode (bias bench with the new peak-to-peak figure). AR's output and vddi
were both low-impedance poles of similar frequency, with a loop gain of about 25 where the
pass device leaves triode. AR is now an NMOS-input stage (strumdac_biasamp_n), the pass
device is 40 um wide, and a 2 pF MIM capacitor from the pass gate to vdd makes the gate the
dominant pole. The same crossing now reads 0 mV of ripple and 71 to 74 deg of margin on AR.

Trip point range of the lvt NMOS unit
-------------------------------------

With the lvt NMOS in the unit, vbn had to span from below 0 V (sf) to 0.58 V (fs). Runs of
one unit at vddi = 1.15 V showed a trip-point spread of 71 mV over tt, ss at 0 C and ff at
70 C with both wells fixed, and a body effect on the trip point of only -0.12 V/V. With
nfet_01v8 the spread is 23 mV and the body effect -0.20 V/V, so the unit now uses the
standard NMOS. The skew corners still need 0.5 V of vbn between them (see the review table).

Phase margin of the larger unit on the drawn amplifier
------------------------------------------------------

The unit's gate area doubled for the offset, which lowered every internal pole of the OTA
by about as much. With the first cut's 1.6 pF Miller capacitor the stability bench read
58 and 51 deg on the schematic and 51 and 44 deg on the extracted layout at typical, and
38 deg at the fast corner in fast mode (extracted). A smaller output unit raised the margin
by about 8 deg but moved the output by 0.55 LSB on a mode change, and was dropped. The
Miller capacitor is now 3 pF with its bottom plate on out, in a band of its own in the
layout, where the second 10 pF vddi capacitor was; the gate-compensated rail loop no longer
needs that capacitor. The extracted margin is now 64 to 73 deg at the three corners.

Miller capacitor over the riser column
--------------------------------------

The first try at a larger Miller capacitor widened its capacitor band past the block's
edge, where the MIM's metal3 bottom plate shorted the metal3 port risers (LVS: out, vdd,
vss and vcm shorted). The capacitor now has a band of its own within the block's width.

Output shift on a mode change
-----------------------------

With six output units on in low-power mode, the output moved 6.9 mV (0.55 LSB) at code 63
at the slow corner when the mode changed, because the loop gain at the ends of the range
is about half that of fast mode. Eight units on in low-power mode brought it to 5.1 mV at
the slow corner but 7.3 mV at ss, 1.2 V, 0 C with resistors low. A 6.4 kOhm unit at the sum
end of Rf, shorted by a transmission gate in fast mode, evens the two modes' end-point gain.
The worst shift over the three corners and the crossings tried is now 4.9 mV (0.39 LSB).

AN's margin at the cold crossings
---------------------------------

AN had 51 deg at the slow corner with 15 pF on vbn. 22 pF brought it to 61 deg there, but
the cold crossings at 1.32 V still read 45 and 51 deg (ss, 1.32 V, 0 C) and 53 deg (ff,
1.32 V, 0 C), because AN's resistor-fed tail carries more current at the higher supply and
the replica's gain of about 30 multiplies AN's gm into the crossover. AN's input pair now
has 300 kOhm in each source, which holds its gm near a third of the bare pair's, and its
NMOS mirror is 4 um wide, which lowers the floor of its range to about 0.13 V. AN now has
73 deg or more at every corner and crossing where it is inside its range (sign-off run,
schematic).

Skew corners beyond the wells' authority
----------------------------------------

At sf the NMOS is strong and the PMOS weak, at fs the reverse. Three attempts were made to
hold both inside AN's and AP's ranges and the forward-bias windows:

1. First cut, lvt NMOS and AP of gain 4/3 with a PMOS-input stage: vbn would have to span
   from below 0 V (sf) to 0.58 V (fs).
2. Standard NMOS unit and an NMOS-input AP (strumdac_biasamp_n): vbn 0.007 V at sf (AN at
   its floor, trip point 11.6 mV low) and 0.49 V at fs (bias bench at the crossings).
3. AP with a four times wider mirror (strumdac_wellamp_n), which raises the top of its
   range from about 1.05 V to 1.16 V at typical: no change at sf, where the PMOS well is
   already at its window (fp 0.42 V at 27 C, 0.47 V at 0 C), and fs still needs vbn of
   0.49 V (0.44 V at 70 C), with 1.04 % junction current at fs, 70 C.

The unit's N/P ratio moves both skew corners the same way, so no ratio splits them, and a
share of vbn fed into the rail divider would need tens of MOhm of res_high_po and would
push vddi toward the supply. The trip point stays within 12.6 mV of vcm at sf and 16.9 mV
at fs, 70 C, and the amplifier's own rows (INL, DNL, phase margin, mode change) are met at
every skew crossing. The rows an_range, bias_loop_margin, forward_bias_room,
forward_bias_hot and junction_current stay listed at those crossings.

AP at the top of its range at 70 C and 1.2 V
--------------------------------------------

Where the PMOS is strong and the supply low (ff and fs at 1.2 V and 70 C), AP would place
vbp within about 50 mV of vddi, above what an amplifier output reaches at 1.2 V. Attempts:

1. PMOS-input AP with an NMOS mirror: top of range near 1.0 V, 134 mV short at the fast
   corner.
2. NMOS-input AP with a 2 um PMOS mirror: top near 1.05 to 1.10 V, 3 and 13 mV inside at
   the fast corner.
3. The same with an 8 um mirror: 60 mV or more inside at the fast corner, but still 46 mV
   beyond at ff, 1.2 V, 70 C, 2 mV at ff, 1.32 V, 70 C with resistors high, and 40 and
   107 mV at fs and fs, 70 C.

There AP stops regulating the cell current, and AN alone holds the trip point, with vbn at
0.27 V (ff, 1.2 V, 70 C), inside the window. The row ap_range stays listed at those
crossings.

Offset sigma after AN's degeneration
------------------------------------

The sign-off run before AN's input pair was degenerated read an offset sigma of 2.15 mV in
low-power mode at typical (40 samples); the run after it reads 3.06 mV on the same seeds,
with the worst sample moving from 4.2 to 6.9 mV. The cause has not been isolated by a run.
Two explanations fit the figures and neither has been checked: AN's DC gain fell by about
three, which leaves a larger shared trip error from the replica loop's own mismatch, and
low-power mode switches off half the input units while the diode, cross-coupled and cancel
units stay on, so the load mismatch referred to the input is about twice that of fast mode
(1.88 mV sigma), a ratio near the 1.6 measured. The design target of 4 mV still holds at the
three corners, and the 3 mV stretch row is met in fast mode only.

Selector path as a resistance polynomial
----------------------------------------

The model first took the selector path as a fourth-order polynomial of resistance against
tap voltage. The path resistance peaks sharply near 0.66 V, where both devices of each gate
are weak, and the fit missed it by 386 Ohm at the typical corner. The conductance, the sum
of the two devices' own, is smooth, and a sixth-order polynomial of it leaves 80 Ohm, which
is under 0.002 LSB of selector share.

Amplifier gain near the ends of the range
-----------------------------------------

A fifth-order fit of the amplifier's input error over outputs of 0.15 to 1.05 V left 140 uV
(fast) and 270 uV (low-power), because the gain falls quickly within 0.1 V of the rails.
The fit now spans 0.19 to 1.01 V, just beyond the DAC's outputs, with seventh order, which
leaves 9 and 16 uV. Outside that span the model continues along the end slope.

Output impedance with a partly closed loop
------------------------------------------

The amplifier's AC runs open the feedback with an inductor in series with Rf. With 1 MH the
loop still had a gain of about 10 at 10 Hz, and the output impedance read there was the
closed-loop one. The inductor is now 1 TH, which opens the loop over the whole sweep and
still shorts it for the DC sweep.

Size of the planted string fault
--------------------------------

A string unit at four times its length was the first choice of fault. The strip's contact
heads do not scale with length, so such a unit is about 3.3 times its value, and a step of
2.3 LSB at mid-scale gives an INL near 1.15 LSB, too close to the 1 LSB limit of
model_linearity to be a sure catch (an estimate from the kit's head and body resistance, not
a run). The fault is a slipped decimal point instead (40.1 um in place of 4.01 um), and the
model_linearity row reads about 3 LSB with it.

Parallel builds of the model
----------------------------

The second clean-clone CI run failed model_inl and model_linearity at the typical corner in
fast mode with "linking failed". Every run of the model bench starts with ``make model``, and
with six runs at once several OpenVAF builds ran together. OpenVAF names its object files
after the output path with the extension dropped, so builds into strumdac.osdi.PID shared
strumdac.osdi.o1 and the like, and one deleted another's objects. ``make all`` now builds the
model before sign-off, and each build writes to an output of its own stem
(strumdac.PID.osdi). Six builds started at once then all succeeded.

Centring the end-point gain
---------------------------

With the 16 kOhm unit and the 6.4 kOhm mode unit, the end-point gain was 1.3 to 2.6 % high
and code 0 sat 0.5 to 0.93 LSB low at the three corners, so the units overcorrected the
source resistance. The network was also written with the generic res_high_po model, while
Magic extracts res_high_po_0p35, whose resistance per um is about 14 % higher, so the drawn
network would not have simulated as the schematic did. Rin and Rf are now eight
res_high_po_0p35 segments each, as drawn, and the trim units were retuned on the extracted
network. The fast-mode gain then still spread from -0.43 % to +0.45 % over the corners, and
Rf / Rin alone moved by 0.5 % in fast mode, because the gate that shorted the mode unit has
a resistance of a few hundred ohms at the fast corner and about 4 kOhm at the slow corner.
The gate now puts a 36 kOhm unit across the 13 kOhm trim unit instead. With the narrower
switch and its charge dummies that the mode-change repair brought in, Rf / Rin spreads by
0.19 % in fast mode, and the fast-mode gain from -0.28 % to +0.29 % over the corners.

Cf against the drawn C(sum)
---------------------------

With the 24 um gate, the model bench's fit at the typical corner put C(sum) at 0.42 pF in
low-power mode and 0.61 pF in fast mode (the amplifier's input 0.31 and 0.39 pF, the drawn
network 0.11 and 0.22 pF, the gate's channel making most of the difference), against a Cf of
0.31 pF. A Cf grown to 0.39 pF to match the low-power figure raised the fast-mode settling
at the slow corner from 1.09 us to 1.70 us, beyond the 1.4 us that keeps 30 % margin. The
8 um switch then took 0.11 pF off C(sum) in fast mode, and the same settling rose to 1.50 us
with Cf at 12.3 x 12.3 um: the settling follows Cf / (Cf + C(sum)), and a slow tail of about
0.4 LSB sits near the 0.5 LSB threshold, so a few percent of that ratio moves the figure by
0.4 us. Cf at 11.5 x 11.5 um restores the ratio and gives 1.05 us, with at least 70.9 deg of
phase margin at the three corners in both modes.

First runs of the drawn gain network
------------------------------------

The riser from Cf's top plate first stood 0.6 um from the met3 plate, which the MIM rules
refuse (capm.2b_a asks 1.2 um and Magic's capm.11 1.34 um); it now stands 1.8 um away. Once
the channel tracks were cut to their own length, LVS lost the tap port, because the label's
box reached beyond the short met2 track. The labels are now small boxes inside their tracks.

Glitch on a mode change
-----------------------

The first release's output moved by up to 41.9 mV at the fast corner (code 0), 21.3 mV at
the slow corner and 17.6 mV at typical while the mode changed (mode bench, both edges,
extracted amplifier, schematic string, selector and gain network). Runs of the extracted
netlist with one disturbance at a time held static found four sources: the gain network's
24 um mode gate, whose channel charge lands on sum and comes out as Q / Cf, the joining
fast-only units' rail steps, which kick sum but not inp, since the vcm pin is stiff, the
step of load on vddi, which the rail loop answers only after a microsecond at 1.32 V (vddi
fell by 80 mV), and the bias loops settling to the new replica. Three changes were tried in
turn, each judged over codes 0, 32 and 63 at the three corners:

1. An 8 um mode gate with a dummy of each device on sum: 16.4 mV typical, 13.6 mV slow,
   29.1 mV fast. Without the gate's kick the units' own came to the fore.
2. PMOS charge-balance devices on sum and inp, on the fast rails, tried on the extracted
   netlist: 11.8 mV at typical code 32, but 15 mV at the fast corner, where the N to P
   charge ratio differs, so they were not built. A resistor and capacitor in front of inp
   instead make the units' kick common mode at every corner; swept as ideal elements added to
   copies of the extracted netlist, over 200 kOhm to 1.6 MOhm and 0.15 to 2 pF, the best was
   near 400 kOhm and 1 pF, worst 12.4 mV at the fast corner. It was then built with kit
   devices (res_high_po_0p35 and a MIM capacitor) and drawn.
3. With that network, a feedforward onto the pass gate: a MIM of 110 to 150 fF from mode_b
   to drive would have brought the fast corner to 9.6 to 10.2 mV (ideal capacitor in the
   extracted netlist), but it adds a capacitor level, 2 um of height, which by the layout
   script's own arithmetic puts the block just over its 50,000 um2 row (not drawn). An
   nfet_01v8 of 5 x 9 um in the row of vss devices serves instead and adds no area. Its length was chosen between 6 and 12 um to even codes 0 and 63 at the
   fast corner.

The worst excursion is now 10.2 mV over the three corners (fast, code 0) and 11.3 mV over
the thirteen crossings (fs_hot, code 0, schematic). The supply-step excursion fell from
11.6 to 6.9 mV with the same change, since inp's network also filters the vcm pin.

A loop that stays below unity gain
----------------------------------

Once the loop measurement scored a loop without a crossover as 0 degrees, the bias_loop
bench read 0 at every corner, because AP's loop gain is 0.47 to 0.64 by design (the
set-resistor legs give AP a gain under one). The bench now names AP as a loop built below
unity with a floor of 0.2 on its DC loop gain. Above the floor it counts as stable (180
degrees), under it, as a dead amplifier would be, it scores 0.

Drawn string
------------

A planted dummy short tried by hand left its GDS in build/, and the next sign-off run of the
string failed LVS, since sign-off builds nothing. ``make layout`` rebuilds it. A move of the
column gap changed the worst tap INL over the 40 samples from 0.061 to 0.070 LSB, because the
mismatch draws follow the extracted device order. The layout script's own box leaves out the
implants that Magic adds to the GDS, so it reads 6,254 um2 where the sign-off figure is
6,299 um2.

CI time with the drawn core
---------------------------

The first clean-clone run with the string and gain network extracted took 31.8 minutes and
229 CPU-minutes on 8 cores, over the budget of 30 minutes and 200, and sign-off refused the supply-step bench, whose deck
set the supply levels without {vdd}; the step now runs from the lower of 1.2 V and the
corner's supply to the higher of 1.32 V and it, which is 1.2 to 1.32 V at every corner. The linearity bench's 64
operating points a run were the largest share, and the mode bench at the crossings came next.
A single DC sweep over the codes gave the same outputs and ran five times faster outside
sign-off, but under sign-off, where the kit's compatibility mode is on, every sweep point fell
back to gmin stepping and the sweep was slower than the operating points (87 against 66 s a
run). The operating points now skip the plain Newton attempt that failed at every code
(option noopiter, 50 s a run, the same outputs), and the mode and supply-step benches take a
20 ns step in place of 5 ns (peaks within 0.4 mV at the fast corner). The run now takes 26.8
minutes and 192.3 CPU-minutes.


Rail held up by the pass device's leakage
-----------------------------------------

With the pass gate pulled to vdd, the pass device still leaked 0.22 uA at the fast corner, which
held vddi 86 to 89 mV above vbp through the rail divider while off (powerdown bench, schematic).
An nfet_01v8 of 1 / 0.5 um now takes vddi to vss while off, and the PMOS wells are reverse-biased
by 8 mV at that corner.

Gain-path gates with their wells on vdd
---------------------------------------

The first power-down gates at the sum ends of Rin and Rf (lvt TGs of 4 and 8 um, PMOS wells on
vdd) moved code 0 by -0.49 LSB in low-power mode and -0.60 LSB in fast mode at the slow corner
(transfer bench, schematic). At 0.6 V with 0 C and slow process both devices are near threshold,
and the two gates' resistance depends on their common-mode level, which differs by the drop across
them with the sign of the signal current (31 kOhm at -40 mV and 21 kOhm at +40 mV for one gate).
Doubling the gates left 0.95 % of gain movement between codes 0 and 63. Each PMOS now has a well
tied to its far end, which removes the body effect, and the movement is 0.08 %.

Floating sum while off
----------------------

With both gain-path gates open, sum floated and was kicked below the tap by Cf when out fell, so the
well of the Rin gate was forward-biased by 0.20 to 0.26 V at code 63 (powerdown bench, schematic,
with the wells then on sum). sum is now held at vss by an nfet_01v8 of 0.42 / 1 um, and the wells
moved to rin8 and rf0.

Gain-path gates replaced by the selector's root
-----------------------------------------------

The review of the power-down plan showed that 4 um lvt gates at the sum ends of Rin and Rf
mismatch by about 13.5 kOhm sigma at ss and 0 C (3.4 % of the gain per sample), and that gates
wide enough to match would add about 0.27 pF at sum. Both gates, the nfet that held sum at vss
and the fault that left out the Rf gate are gone. The register now gates the selector's root
level with en (s[5] and s_b[5] both low, the root's PMOS on their own lines root_p and root_p_b,
both high), so Rin floats behind the open root while off, and sum follows out through Rf. The
gain network is back to its earlier layout with out's pull-down added, and its C(sum) is
0.136 to 0.150 pF again (strumdac_gain configuration, extracted).

Step across a coarse trim boundary
----------------------------------

The plan expected the single step across a coarse boundary to lose only the coarse tree's share
and to stay above 0.54 mV. The built string gives 0.49 to 0.50 mV across 23 to 24 and -25 to -24
at typical, 0.43 mV at the slow corner and 0 C, and 0.30 mV in the worst of 40 mismatch samples
(trim bench, amplifier and trim extracted). Pinning the vcm tap moves 8 units between the two
parts of the string at every coarse step, so the current in the part between vtrim and vcm falls
by about 1 % a coarse step toward either end, and the boundary step carries the deficit of every
code below it. The loss is set by the step's ratio to vddi - vcm, not by the sizes, so it is kept.
The step row judges the mean step over the range (0.66 mV), and the search takes the better of
the two codes at the sign change, so the residual stays within 0.34 mV.

Trim current taken at the search's last code
--------------------------------------------

The first trim bench took the string's supply current with the string on and off at the code
where the search ended, and read 0.43 to 0.59 uA at typical. Opening the string returned vtrim to
vcm, and the amplifier's own current moved with its input. The bench now takes both operating
points at code 0, where vtrim does not move, and reads 0.27 to 0.29 uA.

Trim bench CPU time
-------------------

The first trim bench measured both sides of all seven coarse boundaries and two more operating
points for the supply current, 25 in a run, and took 5.6 s of CPU time a run with the amplifier
and the trim extracted, 8.6 CPU-minutes for the 92 runs of CI. Four boundaries (the two outer
ones and the two next to code 0) and the supply current from the search's own operating point at
code 0 bring it to 4.6 s a run and about 7 CPU-minutes.

Trim settling with inp's network
--------------------------------

The block's settling row first loaded vtrim with inp's 400 kOhm and 1 pF and read 2.10 us on the
schematic and 2.19 us extracted at typical, nearly all of it inp's own filter, which the trim
cannot change. With vtrim open the row reads 0.41 us on the schematic and 0.62 us extracted, so
the extraction moves it.

Trim layout with one channel
----------------------------

The first layout placed the PMOS row below one met2 channel and the NMOS row above it, both with
met1 stubs. Where a rising PMOS stub and a falling NMOS stub met at the same x they overlapped,
and LVS found the register lines and vcm shorted. Each row now stubs down into a channel of its
own, and the nets of both are joined in met3 at places clear of the risers from the resistors.
Magic then found 28 PMOS and 28 NMOS diffusions beyond the 15 um latch-up reach of the row taps
(LU.2, LU.3), since the 36 um gates stand 37 um tall, so ties now stand beside the devices at most
every 10 um. The risers' via pads first stuck out below the resistor loops and left met1 notches
(m1.2), and now sit inside the loop's bar and beyond it.

Trim layout area
----------------

The drawn trim block is 71.2 x 195.2 um (13,904 um2) against a budget of about 5,000 um2. The
80 segments of Rtop and Rbot take about 3,600 um2 at the kit's bar pitch of 0.83 um, the two
channels of 45 tracks about 4,000 um2, and the two device rows about 5,700 um2, where the 36 um
coarse gates set the height and the 4 um fine gates leave half of it empty. Reaching the budget
would need folded multi-finger coarse gates and the tree wired within the rows; the block is
kept as drawn for this release.

Trim sweep over more seeds
--------------------------

`make trim-sweep` on commit ad6221e ran the trim bench over seeds 2 and 3, 40 samples a mode at
each corner, with the amplifier and the trim extracted (later commits change comments and the
bench's failure patterns only). Every sample's offset changed sign within the codes, and every
row was met:

.. list-table::
   :header-rows: 1

   * - corner
     - residual, seed 2
     - residual, seed 3
     - drift, seed 2
     - drift, seed 3
   * - typical
     - 0.353 mV
     - 0.320 mV
     - 0.450 mV
     - 0.390 mV
   * - slow
     - 0.337 mV
     - 0.354 mV
     - 0.816 mV
     - 0.672 mV
   * - fast
     - 0.356 mV
     - 0.355 mV
     - 0.372 mV
     - 0.489 mV

The drift is largest at the slow corner, where the code found at 0 C is run again at 70 C.

Idle current read before the loops settled
------------------------------------------

Once the macro came out of reset powered down, the supply bench read 26.9 uA in low-power mode
at typical (against 25 uA) and the function bench a mode ratio of 1.44 at the slow corner
(against 1.5), both on the schematic. Both read the current a few microseconds after the load
that woke the macro, while the bias loops were still charging vbn and vbp, which takes some
30 us at the slow corner. The supply bench now averages the current 45 us after the wake, with
clk still until the last microsecond (21.8 uA low-power, 34.1 uA fast at typical), and the
function bench runs its low-power codes first, so that the fast-mode current is read long
after the wake.

Wells probed in the extractions
-------------------------------

The first power-down bench probed vsn and vsp in the selector and o1, o2 and c inside the OTA,
which exist only in the schematics; on the extracted blocks ngspice stopped on the missing
vectors. The selector's layout now names vsn and vsp (labels that are not ports), and the OTA's
cells are judged by vss, vddi, out and sum, the nets that the extracted amplifier names.

Mode change at the ends of the trim range
-----------------------------------------

The trim tap adds up to 32 string units and both trees to the impedance in front of inp. The
mode bench at the slow corner and code 32, run from copies of its deck with the trim lines
set, read a mode glitch of 4.37 mV at trim code -32 and 4.67 mV at +31, against 3.81 mV at
code 0 and the 12.5 mV row.

Function bench tolerance
------------------------

The function bench ran with reltol 1e-5. At the typical corner on the schematic it read 0.16593
LSB and a mode ratio of 1.57279 in 458 s; with reltol 1e-4 it read 0.16590 LSB and 1.57275 in
263 s. It now runs with 1e-4, which saves about 10 CPU-minutes of a CI run.

CI time with the trim and the power-down
----------------------------------------

The first clean-clone CI run with the trim block, the power-down switches and their benches
(commit 02dec1f) passed but took 40.4 minutes wall and 268 CPU-minutes on 8 cores, against 30
minutes and 200. The new benches took about 27 CPU-minutes of it; the rest came from every
simulation of the core growing heavier, since signoff's extractions of the trim block (198
devices, 1,331 capacitors) and of the string with its 48 switch fingers joined the amplifier's
(404 devices, 1,654 capacitors). A linearity run at typical took 51.8 s, against 35.8 s before.
The amplifier, the string and the trim are now simulated, like the selector, from netlists that
their layout scripts extract with Magic, with parallel fingers merged and couplings under 0.2 fF
left out (layout/merged_extraction.tcl): 349 devices and 905 capacitors in the amplifier. The
same linearity run takes 31.9 s and gives every code's output within 1 uV.

Shorter transients
------------------

The second clean-clone run (commit fd354dc, 32.6 minutes wall and 215.5 CPU-minutes) was still
over both budgets. Three benches spent most of their time where nothing moves: the mode bench
waited 15 us from an operating point that is already the steady state, and the startup and
function benches held their largest time step at 20 ns through long settled windows. The mode
bench now changes the mode at 5 us and back at 15 us, and the startup and function benches
allow steps of 50 ns. At the slow corner and code 63 the mode bench reads the same mode_shift
(0.25828 LSB) and mode_glitch (3.70355 mV); at typical the startup bench reads 8.0126 us
against 8.0130 us and the function bench 0.164602 LSB against 0.164708 LSB, in 124 s a run.

The third clean-clone run (commit 99aa67f) passed in 31.2 minutes wall and 207.7 CPU-minutes,
still just over both budgets. The wake, supply and linearity benches then took larger steps
through their settled spans too (50 ns, 100 ns and 50 ns at most). Wake at the slow corner in
low-power mode (9.08 us), the supply current at typical (34.13 and 21.77 uA) and INL and DNL
at the slow corner in low-power mode (0.181673 and 0.021708 LSB) read the same as in that run.

Trimmed mode change
-------------------

With the fast-only input pair on its own trim node inpf and nothing joining it to inp, the
fast-to-low-power edge grew worse: at fs, 1.2 V, 70 C on the schematic (code 0) the peak rose
from 10.9 mV with one node to 12.6 mV, and the review of the change found the same at every
skew corner but ff, 1.32 V, 70 C, the one corner that had sized inpf. The leaving pair's
channel charge landed on inpf alone, while the inn-side pair's landed on sum, so the
low-power pair on inp saw the kick as a differential step. The capacitor on inpf did not
matter (0.24 to 4 pF gave the same 15.5 mV in the review's reduced circuit). 2 pF between inp
and inpf now shares that charge, with 0.5 pF from each to vss, and holds the DC difference of
the two trims: 11.27 and 11.24 mV rising and falling at the same corner, against 11.32 and
10.86 mV with one node.

The second 400 kOhm resistor, the coupling capacitor and a track for inpf in two channels and
for vtrimf in the resistor channel took the amplifier to 260.9 x 198.6 um (51,798 um2) against
its row's 50,000 um2. A first fix drew the AP feedback divider in xhigh poly (four 270 um units
for 8 Mohm): the block came to 45,190 um2, then to 47,207 um2 once the capacitor bands, which
had grown wider than the resistor field and reached into the risers (met3 spacing and MIM to
via2 errors, and an LVS that merged nets), counted in the block's width. Under the sign-off
header (compatibility mode hsa and a geometry scale of 1e-6) the bias loop bench at fs, 1.2 V,
0 C in low-power mode then stopped on "out of range for ^" in a DC sweep; the same deck run by
ngspice without that setup passes. Unlike the high poly model, the xhigh model computes its
voltage coefficient in a behavioural expression. The divider is back in high poly. inpf's resistor moved into strumdac_trim_fast, as eight 46 um
segments beside the ones that it matches (about 360 kOhm), the two AN tail resistors share one
chain, and the resistor chains stand 1.5 um apart instead of 2 um: 248.2 x 197.2 um, 48,937
um2, with DRC and LVS clean.

Fast trim block
---------------

The plan's fast-block unit of 2.76 um is only 1.66 times the 1.38 um unit, because each unit
carries its own contact resistance. 3.73 um gives 2.0008 times at tt; Rtop and Rbot are 36
and 40 segments of 46 um with 4 and 8 units, which keep the 11 / 12 balance and 0.3 uA.

The block's code step is twice the low-power block's on the same string, and it settles twice
as slowly: 1.28 to 1.47 us to 0.1 mV after a step from code 0 to -32 on the extracted block,
against 0.59 to 0.75 us. A mode change never loads a new fast code, so the fast block has its
own row (trim_fast_settling, 2 us); wider tree gates only slowed it (1.19 us at 72 um coarse
gates against 0.93 us at 36 um on the schematic at the slow corner).

The layout is strumdac_trim's, drawn by the same script from the fast netlist. With the row
starting where the low-power block's does, the risers of rb0 and rt36 from the array fell
within 0.8 um of the fine tree's taps t24 to t27; the row now starts at 9.95 um.

Trim glitch bench
-----------------

A sample took about 50 s of CPU on the schematic blocks: about 18 s sets up the logic's 75 kit
cells with their mismatch, the two code searches take some 14 operating points of 0.5 s, and
the transient from reset to 26 us takes the rest. On the extracted blocks the set-up, the
operating points (about 4 s each at the fast corner) and the transient all grow, to about two
CPU-minutes a sample: 114.6 CPU-minutes for the 56 samples of the clean-clone run of d4b1adf. With reltol 1e-4 and a largest step of 50 ns the peaks
move by 0.02 mV at most against reltol 1e-5 and 20 ns, in a third of the time; a largest step
of 100 or 200 ns moved them by 2 mV. The wake to the first mode change cannot be shortened:
out is within 0.5 mV of its settled level only 9.5 us after the wake at typical.

Two-step mode change
--------------------

On the extracted blocks the untrimmed mode change peaked at 13.7 mV at fs, 1.2 V, 70 C (code
0), with the crossings now simulating every drawn block from its extraction. Switching each
group of fast-only units on its own edge at that crossing (schematic, code 0) gave -10.3 mV
(rising) and +9.2 mV (falling) from the output group's rails, +6.0 mV from the input group on
o2 when it left, about +3.4 mV as a slow step from the gain network's switch and about 1 mV
from the bias legs. When a group's rails connect, its units form their channels and draw that
charge from o1 (12.6 mV in 4 ns), and the loop carries it to out. In low-power mode the floating
rails settle near out, so at code 0 the PMOS channels form anew and the kick is upward, and at
code 63 the NMOS ones and the kick downward. Holding vddi with 10 nF moved the peak only from
11.3 to 10.9 mV, and the drawn wiring added to it (20 fF from mode to o1 moves out by about
0.5 mV per fF).

Three fixes failed. An RC on the rail switches' gates (100 ns to 1 us) or a 2 us ramp brought the
peak only to 8 or 9 mV: the rail stays still and then joins abruptly at the end, because the unit
current is exponential in the rail, and until then the units fight the others on lopsided rails
while vddi sags. A 50 fF capacitor from mode_b to o1 turned code 0 from -11 to +14 mV and code 32
to +28 mV, since the kick depends on the code. A poly resistor for the delay raised the extracted
peak to 15.1 mV, because the channel orders its tracks by name and put mode beside o1 (20 fF) and
the delayed edge beside inp and inpf (14 to 15 fF); a starved NMOS of l = 16 um with a MOS
capacitor in row m then took the block to 51,695 um2.

Half of the fast-only output units and both fast-only input groups now join about 0.4 us after
the rest (up to about 1 us at the slow crossings), behind a starved inverter that charges 1 pF
of MIM over the rows, with two restoring inverters that keep both edges sharp. The pass gate's
feedforward is split the same way, since with all of it on the first edge vddi jumped 15 mV when
the late group left. Each kick is half as large, and the loop recovers from the first before
the second comes: on the extracted blocks at fs, 1.2 V, 70 C, code 0, 6.58 and 5.07 mV rising
and falling against 13.73 and 12.55 mV, and 7.78 mV at most over the 13 crossings and three
codes. At code 63 the falling edge at the fast corner rose from 6.40 to 7.32 mV, since the two
groups no longer cancel in part. The amplifier's resistor chains now stand 1 um apart, which the
kit's DRC decks pass, to keep the block at 49,526 um2.

String power-down switch at 1.2 V and 70 C
------------------------------------------

The lvt switch (48 fingers of 20 um, l = 0.35 um, gate at vdd) leaked 904.6 nA from the
references at fs, 1.2 V, 70 C against 10 nA: its gate rests only 0.2 V above vrefh, where an lvt
device at 0.35 um leaks 0.95 nA/um. Longer lvt devices leaked 0.004 nA/um at 1 um, and stacked
lvt devices 0.09 to 0.18 nA/um. A standard-vt device at 0.18 um leaks less in its channel than
in its junctions at every 70 C corner (at 0.15 um it leaks 0.012 nA/um at ff and 70 C). With its
n-well on vdd it needed 6.6e4 Ohm um at ss, 0 C and 1.06e5 Ohm um at sf, 0 C, and the slow
corner's gain error reached 0.460 % with 3,360 um, against 0.5 %. With the n-well on vrefh the
0.2 V of body bias is gone: 168 fingers of 20 um give 12 Ohm at the slow corner (share 0.090 %)
and 0.58 nA from the references at fs, 1.2 V, 70 C. On the way the 42-finger cells were 20.8 um
wide with a tap on one side only (52 LU.3 errors, now a tap down each side), the kit's generator
puts gate contacts alternately at top and bottom below l = 0.26 um (a gate bar now runs along
each edge), and a pin stub 0.1 um short of the tap strip left a well body open in LVS.

One mismatch draw per device
----------------------------

The merged extractions wrote parallel fingers as one kit device with m=, which ngspice gives one
mismatch draw for all copies: the low-power offset sigma at typical read 3.36 mV, against 3.06
mV with every finger its own device (fast mode 2.05 and 2.00 mV, worst offsets 9.17 and 7.35 mV
in low-power mode; 40 samples, signoff sim of the offset bench). The extractions now keep every
finger (ext2spice merge none), the selector's fingers are joined into one device of the summed
width with nf fingers (1,549 instances become 265), and the layout build fails on any extracted
kit mosfet under m=, nf= or mult=. A joined device takes the model bin of its finger width only
because the sign-off header's compatibility mode sets ngspice's wnflag: without it, 9 um in three
fingers drew 28.2 uA against 23.6 uA for three separate fingers. At the slow corner the two still
differ by 2 %, since the kit's corner threshold shift uses the total width, and joining the
amplifier and the string moved a nominal slow output by 0.15 mV, so only the selector is joined.
inl_yield at the slow corner stays 40 of 40 in both modes (worst INL 0.231 and 0.221 LSB before
and after, low-power mode), and the linearity bench takes the same time.

Selector PMOS fingers at fs, 1.2 V, 70 C
----------------------------------------

With the crossings on the extracted blocks, the linearity bench at fs, 1.2 V, 70 C read a DNL of
0.638 LSB at code 32, where the root changes halves: out stepped by 4.49 mV instead of 12.5 mV
and the reference current rose by 0.8 uA (the schematic selector reads 0.20 LSB there). The
root's PMOS were drawn as 16 fingers of 1.5 um, and level 4's as 3 um fingers. Off lvt PMOS at
fs and 70 C leak 16.2 and 13.5 nA/um at those widths against 4.9 nA/um at 24 um, so the
deselected half, which the lower levels still join to one string tap, leaked through the root
into tap and joined two taps of the string. The schematic with the root's PMOS as 1.5 um
fingers reproduced it (5.28 mV step). Every selector PMOS is now drawn in fingers of 6 um or
more (5.35 nA/um): DNL 0.225 LSB there on the extracted blocks, for 2,040 um2 more. A longer
root gate would have added about 0.5 kOhm to the 7 kOhm worst path, and a standard-vt PMOS
reaches 200 kOhm at ss, 0 C.

Benches of the first clean-clone run
------------------------------------

The first clean-clone run of this release failed two benches. The flow's check that the RTL's
kit cells survive unchanged listed the new fast trim drivers, which it did not yet know, as
changed; the flow now keeps and reports them, with trf and trf_b among its outputs. The
power-down bench at the slow corner, code 0, read 0.39 uA of running current before its edge
and stopped: it took the plain mean of the samples, which the dense time steps of the wake at
the start of the run dominated, where the supply current averaged over time in the settled
microsecond before the edge is 15.1 uA. It is now that time-weighted mean.

Function bench time-out under a full CI load
--------------------------------------------

A clean-clone CI run of commit 7c102ee (93.2 minutes wall, 636 CPU-minutes on 8 cores) stopped
the function bench at all three corners when it had not finished after 20 minutes, the
bench's time-out. Alone, the typical run takes 9.0 minutes (`signoff sim` in that clone, every
drawn block extracted, the sign-off run's figures). Copies of its deck run by hand in ngspice
show why: its 10,655 equations cost about 30 ms an iteration over 5,510 time points, of which
648 were rejected, so a run is set by the size of the matrix, and reltol 1e-3 gave 3,686
points and every output within 14 uV but saved under a fifth of the time. The run slows with
every other simulation on the machine: 10.6 minutes for the copy beside one more ngspice run,
and more than twice the time alone while every core of a CI run is busy. The
time-out is now 30 minutes, the largest that signoff allows.
