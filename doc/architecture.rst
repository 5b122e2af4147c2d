Architecture
============

strumdac is a 6-bit voltage-output DAC macro for SKY130, for supplies of 1.2 to 1.32 V
and temperatures of 0 to 70 C. A string of 64 res_high_po units of 200 Ohm between vrefl
(0.2 V) and vrefh (1.0 V) is tapped by a binary tree of transmission gates. The tap drives
an inverting amplifier made of an inverter-based two-stage OTA, Rin and Rf, so the output
is 2 vcm - V(tap) = 1.2 V - V(tap), that is 0.2 V + code x 12.5 mV. Every inverter cell of
the OTA runs from an internal rail vddi and is held at its trip point (vcm) by adaptive
forward body bias on the NMOS p-wells (vbn) and the PMOS n-wells (vbp).

Signal path
-----------

The selector, string and control logic are as in the first cut. Rin and Rf are 400 kOhm of
res_high_po_0p35 (Rf with a trim unit in series that restores the end-point LSB, described
under Gain network), and a MIM lead capacitor Cf across Rf matches C(sum). Rf (C(sum) + end capacitance)
must stay under 0.15 us at the slow corner, which caps C(sum) near 0.33 pF.

The OTA is the Vieru-Nauta input stage (inverters I1, I2 on inp and inn, common-mode sense
I3, I4 into the diode I5, cancel I6, I7), diode and cross-coupled loads with an 800 kOhm
differential load resistor, and a push-pull output stage driven from o1 with a Miller
capacitor and nulling resistor. Every OTA inverter is split into always-on units and units
on switched rails that run in fast mode only.

Unit inverter
-------------

The unit changes from an nfet_01v8_lvt to a standard nfet_01v8 beside the
pfet_01v8_lvt. Single-device runs of the kit models at vddi = 1.15 V with both wells at
0.25 V show why:

.. list-table::
   :header-rows: 1

   * - NMOS of the unit
     - body effect on the trip point
     - trip point spread, tt, ss 0 C, ff 70 C, tt 0 and 70 C
     - trip point spread, sf and fs at 27 C
   * - nfet_01v8_lvt
     - -0.12 V/V
     - 71 mV
     - 162 mV
   * - nfet_01v8
     - -0.20 V/V
     - 23 mV
     - 112 mV

The standard NMOS tracks the lvt PMOS over temperature, and its well has nearly twice the
authority over the trip point. The unit is sized for an offset sigma of 4 mV: about twice
the gate area of the first cut (starting point nfet 1.5/3 um, pfet_lvt 2.5/2.5 um, trip
point 0.597 V and 0.76 uA at typical with both wells at 0.25 V). The five units on inn
then load sum with about 0.28 pF, within the C(sum) cap, and Cf grows to match. The speed
lost to the larger gate capacitance comes out of the settling margin (0.70 us against 2 us
and 1.25 us against 20 us at the slow corner in the first cut): every internal pole of the
OTA falls by about the ratio of gate areas, so the Miller capacitor grows from 1.6 pF to
3 pF, with its bottom plate on out.

Bias network
------------

Three loops set the wells and the rail. Their amplifiers take their tails from one
resistor-fed bias, so every loop has gain from the first microsecond.

**AN, trip point.** A replica inverter (unit cell on vddi, vbn and vbp) with its input at
vcm has its output held at vcm by AN driving vbn. AN is a PMOS-input stage with an NMOS
mirror (strumdac_biasamp), whose output reaches within about 60 mV of vss so that vbn can
go down to about 0.1 V with 30 mV of range left. vbn carries 22 pF of MIM capacitance and is
the loop's dominant pole. The replica stage has a gain of about 30 from vbn, so the loop's
unity-gain frequency is about 30 times AN's gm over 22 pF. That frequency, not only the
pole of vbn, must stay below a third of the replica-node pole at every corner, which the
bias_loop bench shows by the loop's own margin. AN's input pair therefore has 300 kOhm in each
source, which holds its gm near a third of the bare pair's whatever the supply, and its
NMOS mirror is 4 um wide, which lowers the floor of its range to about 0.13 V.

**AP, cell current.** A PMOS replica unit (gate at vcm, body vbp) feeds offset set-resistor
legs, and AP drives vbp through a resistive feedback divider, so the PMOS current is partly
regulated: where the PMOS is weak (ss, sf) AP raises its forward bias, where it is strong
(ff, fs) AP lowers it. Both moves also push the trip point the way that AN needs, so the
skew corners share the work between the wells. AP becomes an NMOS-input stage with a PMOS
mirror (strumdac_wellamp_n, the NMOS-input leaf with a four times wider mirror). Its input devices are wide lvt NMOS, which
leave about 0.1 V on the tail at ss and 0 C, and its mirror is sized for about 0.1 V of
saturation. Its output then reaches about vdd - 0.15 V, which is 1.05 V at 1.2 V, so fp
cannot fall below about 0.1 V at the lowest supply and reverse bias is available only at
1.32 V. AP's gain is set so that vbp stays 30 mV inside that range and inside the
forward-bias windows at every corner. vbp carries 4 pF, and vbn 22 pF for AN's margin at
the slow corner.

**AR, rail.** vddi is held at 1.15 V (23/12 of vcm through a res_high_po divider) by a
pfet_01v8_lvt pass device of W = 40 um, L = 0.5 um, driven by AR. AR is the new
NMOS-input, PMOS-mirror leaf as well, so its output reaches within about 0.15 V of vdd,
above the pass gate's level at 1.32 V and light load (about 1.0 V). The loop is
compensated by a MIM capacitor from the pass gate to vdd that makes the gate the dominant
pole. The pass stage's gain spreads from about 0.25 (ss, 1.2 V, full load, pass device in
triode) to about 1.2 (ff, 1.32 V, 0 C, low-power load), and the vddi pole falls to about
1.5 MHz in the second case, so the gate capacitor is sized there: a unity-gain frequency of
at most about 0.3 MHz at ff, 1.32 V, 0 C in low-power mode, which leaves it near 0.1 MHz at
ss and 1.2 V. The gate capacitor to vdd also keeps the pass device's source-gate voltage
steady through supply steps.

Expected operating points
-------------------------

Estimated from single-device runs (unit of the starting size, trip at vcm, AP's law taken
as a forward-bias change of 0.15 V per e-fold of PMOS replica current); the bias bench
gives the measured values. Forward bias fp is vddi - vbp.

.. list-table::
   :header-rows: 1

   * - corner
     - vbn, V
     - fp, V
     - cell current against typical
     - pass gate, V
   * - tt 1.2 V 27 C
     - 0.23
     - 0.25
     - 1
     - 0.5
   * - ss 1.2 V 0 C
     - 0.24
     - 0.47
     - 0.6
     - 0.45
   * - ff 1.32 V 70 C
     - 0.31
     - 0.11
     - 2.2
     - 0.7
   * - ff 1.2 V 70 C
     - 0.31
     - 0.11
     - 2.2
     - 0.4
   * - ff 1.2 V 0 C
     - 0.26
     - 0.20
     - 1.2
     - 0.5
   * - tt 1.32 V 70 C
     - 0.26
     - 0.17
     - 1.4
     - 0.85
   * - sf 1.2 V 27 C
     - 0.05 (AN near its end; trip point 5 mV low with vbn at 0)
     - 0.48
     - 0.6
     - 0.5
   * - fs 1.2 V 27 C
     - 0.52
     - 0.12
     - 2.0
     - 0.45

The skew corners sf and fs sit at the edges of the wells' authority: with the starting
unit they need about 0.55 V of vbn between them, against about 0.35 V between AN's floor
(0.09 V with its range margin) and the forward-bias window. At 70 C the lowest trip point
that fs can reach inside the window is 43 mV high, and the highest that sf can reach is
about 22 mV low, so no N/P ratio brings both within 20 mV. The unit's N/P ratio and AP's
gain are set to split that shortfall between the two, and where a further trip control
(such as a small share of vbn fed into the rail's divider, so that vddi moves the trip
point) cannot be added within the output stage's headroom, the skew corners are kept as
crossings whose trip error is printed, and the amplifier's own rows (linearity, phase
margin, mode change) are judged there too, since they and not the trip point are what the
user sees.

Forward-bias windows and junction current
-----------------------------------------

Junction current at 70 C limits the forward bias to 0.35 V per well, and 0.5 V at 0 C.
At 27 C the window is taken as 0.44 V, linear in temperature between the two. The well
junction current must stay under 1 % of the amplifier's supply current at every corner.

Operating range checks
----------------------

Each loop must sit at least 30 mV inside its measured output range with 55 deg of phase
margin, the trip point within 20 mV of vcm, and vddi free of ripple (1 mV peak to peak over
the last microseconds of the bias bench) at the typical, slow and fast corners and at
these crossings of the specification's ranges, in both modes:

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdd, V
     - temperature, C
     - resistors and capacitors
   * - ss_hi_cold
     - ss
     - 1.32
     - 0
     - high
   * - ff_lo_hot
     - ff
     - 1.2
     - 70
     - low
   * - ff_lo_cold
     - ff
     - 1.2
     - 0
     - low
   * - tt_hi_hot
     - tt
     - 1.32
     - 70
     - typical
   * - ss_lo_cold_rlow
     - ss
     - 1.2
     - 0
     - low
   * - ff_hi_hot_rhigh
     - ff
     - 1.32
     - 70
     - high
   * - sf
     - sf
     - 1.2
     - 27
     - typical
   * - fs
     - fs
     - 1.2
     - 27
     - typical
   * - ff_hi_cold
     - ff
     - 1.32
     - 0
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.2
     - 0, 70
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.2
     - 0, 70
     - typical

Mode change
-----------

The output must move by no more than 0.5 LSB when the mode changes at codes 0 and 63. The
first cut moved 0.8 LSB at code 63 at the slow corner because the low-power output stage
(6 of 16 units) loses gain near the top of the range, where Rf loads it. The low-power
output stage keeps eight of its sixteen units on, and a trim unit of Rf is switched in fast
mode, which evens the end-point gain of the two modes (see Gain network).

While the mode changes, out must also stay within 1 LSB of where it was (row mode_glitch,
peak distance from the level before the edge, both directions). Four disturbances arrive
within a few nanoseconds of the edge:

* The fast-only units' rails step from their floating levels (about 0.64 V and 0.46 V) to
  vddi and vss, and the channels that form draw charge from the units' gates. On the inp
  side the vcm pin absorbs it, on sum it is a differential kick that only the loop removes,
  through Cf.
* The joining units add about 11 uA at typical and 20 uA at the fast corner to vddi. At
  1.32 V the rail loop answers within about a microsecond, and vddi first falls by 80 mV.
* The mode switch of the gain network injects its channel charge into sum.
* The bias loops settle to the replica's new unit count over a few microseconds.

Three measures hold the excursion:

* inp is taken from the vcm pin through 400 kOhm of res_high_po_0p35 and has 1 pF of MIM to
  vss, close to the impedance that sum sees. Charge that the joining units or a vddi step
  inject into both inputs alike is then common mode, which the Vieru-Nauta feedforward
  cancels. inp carries no DC current, so its resistor adds no offset. The resistor adds
  about 80 uV rms of noise at inp, 160 uV at out, below the amplifier's own.
* An nfet_01v8 of 5 x 9 um, gate on the pass device's gate (drive) and source and drain on
  mode_b, pulls drive down by about 50 mV when mode_b falls, so the pass device takes the new
  load at once, and lifts it on the way back. Its inversion charge shrinks where drive sits
  low (the pass device near triode at 1.2 V), where the rail loop needs less help.
* The mode switch of the gain network has a dummy of each device, with both terminals on sum
  and the opposite gate, so that the channel charge moves between switch and dummy.

The fast-only units themselves are kept, because the current ratio between the modes needs
them. Keeping every input unit on in low-power mode and switching load and output units
instead would remove the largest kick at its source, and is planned with the offset trim.

Gain network
------------

Rin and Rf are each eight res_high_po_0p35 segments of 44.4 um (50 kOhm). Two trim units sit
at the sum end of Rf: rmode (11.3 um, about 13 kOhm), in series in both modes, and rpar
(31.9 um, about 36 kOhm), which the mode switch puts across rmode in fast mode. The switch is
an nfet_01v8_lvt of 8/0.5 um and a pfet_01v8_lvt of 8/0.35 um, with a dummy of each size at
sum that takes back its channel charge at a mode change. In series with rpar, the switch's
resistance spreads Rf / Rin by 0.19 % over the corners in fast mode, where a gate three times
wider that shorted a mode unit alone spread it by 0.5 %. The layout script reads every unit
length and Cf's size from the schematic, so a retuned unit is drawn as simulated, and the
transfer bench judges the result.

.. list-table::
   :header-rows: 1

   * - unit
     - length
     - 1 um more, any corner: gain, low-power
     - code 0, low-power
     - gain, fast
     - code 0, fast
   * - rmode
     - 11.3 um
     - +0.26 %
     - -0.09 LSB
     - +0.15 %
     - -0.05 LSB
   * - rpar
     - 31.9 um
     - 0
     - 0
     - +0.011 to +0.017 %
     - -0.005 LSB

The end-point gain and the output at code 0, without mismatch, with the network extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - gain error, low-power
     - code 0, low-power
     - gain error, fast
     - code 0, fast
   * - typical
     - +0.30 %
     - -0.16 LSB
     - +0.17 %
     - -0.07 LSB
   * - slow
     - -0.30 %
     - +0.07 LSB
     - +0.29 %
     - -0.07 LSB
   * - fast
     - -0.07 %
     - -0.14 LSB
     - -0.28 %
     - +0.02 LSB

The spread that remains comes from the reference pins' share of the string (its resistors
move with the corner, the pins' 100 Ohm do not) and from the amplifier's gain at the ends
of the range, which the trim units cannot follow.

The segments of Rin and Rf alternate in one array of 18 bars with a dummy bar, tied to vss,
at each end, so that a gradient across the array moves both alike. Rin's segments are joined
in met1 and Rf's in met2. The trim units and the mode switch with its dummies (each device
split into two copies) are placed at the sum end, with room above them for the power-down
switches at the sum ends of Rin and Rf and for the offset trim. Cf lies over the middle of
the bars with its top plate on sum, so that the bottom plate's capacitance to the substrate
lands on out. The block is 57.5 x 57.6 um (3,314 um2).

The network's own capacitance at sum, with tap, out and the supplies at AC ground and Cf's
plate-to-plate capacitance taken out, is 0.13 to 0.15 pF in either mode, since the switch
and its dummies take turns. Magic also counts the met4 plate over the met3 plate as wiring,
about 12 fF between sum and out, which adds to Cf rather than loading sum. Cf is
11.5 x 11.5 um (0.27 pF at typical), so that Cf / (Cf + C(sum)), the feedback factor at high
frequency, stays where the settling rows were met.

Control logic
-------------

strumdac_ctrl holds the code, the mode, the enable and the trim code in fourteen flip-flops
with asynchronous reset. They are clocked through a dlclkp_1 clock gate enabled by load, so
that code, fast, en and trim are taken together on a rising clk edge while load is high and
the registers see no clock edge while load is low. The gate's latch holds load while clk is
high, so load must meet setup to the rising edge only. Kit cells drive the outputs: buf_8 and
inv_8 for the selector lines, buf_2 and inv_2 for the amplifier's mode switches, buf_4 and
inv_4 for the power-down lines and buf_1 and inv_1 for the trim lines.

Since one load takes all four inputs, the trim code of each mode is loaded with that mode,
and a load that changes the mode must carry that mode's trim code. Reset clears en, so the
macro comes out of reset powered down and drives out only after a load with en = 1. The
power-down lines reach about twenty switch gates across the core and change only when en is
loaded, so edges of a few nanoseconds are enough. Each trim line drives a few gates of the
two 8-to-1 trim trees.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Drives
   * - code_q
     - 6
     - 0
     - s[5:0], s_b[5:0]
   * - fast_q
     - 1
     - 0 (low-power mode)
     - mode, mode_b
   * - en_q
     - 1
     - 0 (powered down)
     - on, on_b
   * - trim_q
     - 6
     - 0
     - tr[5:0], tr_b[5:0]

rst_n must rise while load is low. The gate then holds the register clock still, so the
release of reset is not timed.

The testbench runs in Icarus on the RTL and on the Yosys netlist, both with the kit's
functional cell models. It resets the logic with every input active, loads every code and
every trim code in each mode on consecutive edges with en toggling, changes every input with
load low, loads on single and alternate edges, raises load for less than a period between
two rising edges, changes the mode and then en with the other inputs held, and resets in the
middle of a cycle. After every cycle it compares each output (on, on_b, tr and tr_b
included) and the number of gated clock edges with its own expectation. A reset test
starts with every input unknown and counts the output bits that are still unknown once
rst_n is low, while the clock runs with load low.

The stock OpenROAD flow places and routes the same Yosys netlist that scripts/ctrl_to_spice.py
maps for the transistor benches, and repairs timing at ss_n40C_1v28 and ff_n40C_1v56 with a
5 % derate. The kit has no Liberty at 1.2 to 1.32 V, and these are its nearest libraries.
Inputs are constrained with 10 ns of maximum and zero minimum external delay, so hold is met
at the pins by the macro alone. The run checks that the routed design starts from that
netlist and keeps the RTL's kit cells, reads setup and hold slack with extracted wires,
counts DRC and antenna violations, and writes the pin timing of the datasheet.

Behavioural model
-----------------

The Verilog-A model (strumdac_model) describes the core from vrefh, vrefl, vcm, the six
select lines, mode, vdd and vss to out. The string is 64 resistors r1 to r64 from vrefl to
vrefh, so the current that the selected path draws loads the string as it does on silicon.
Each select line and mode pass through h = (1 + tanh((V - vdd/2) / 20 mV)) / 2, and tap k is
joined to the internal tap node through a conductance of w(k) G(V(k) - vcm), where w(k) is
the product of h or 1 - h over the six bits of code 64 - k and G is a sixth-order polynomial
of the path conductance. Rin joins the tap to sum, and Rf with Cf across it joins sum to out,
with C(sum) from sum to vss.

The amplifier is an integrator on an internal node x of 1 pF that drives out through Rout:

.. math::

   C_x \frac{dV_x}{dt} = I_{sr} \tanh\left(\frac{g_m (V_{cm} - V_{sum} - d(u))}{I_{sr}}\right),
   \qquad u = V_{out} - V_{cm}, \qquad g_m = 2 \pi f_x C_x

Here d(u) = vos + g1 u + ... + g7 u^7 is the input error that holds the output at u, so the DC
gain at that output is 1/d'(u), and vos is the amplifier's own systematic offset. Beyond
|u| = 0.41 V, d continues along its end slope. I_sr is C_x times the rising or falling slew
rate, by the sign of the drive. Every amplifier and gain-network parameter has a fast and a
low-power value, blended by the mode level.

The model bench fits the parameters at each corner from runs of the blocks through the
corner's models and the sign-off netlist (every drawn block extracted), then runs the model and the transistor linearity bench over the 64 codes.

.. list-table::
   :header-rows: 1

   * - parameter
     - source
   * - r1 to r64
     - string alone between ideal 0.2 V and 1.0 V, each tap step over the string current
   * - path_g0 to path_g6
     - selector between ideal taps, small-signal resistance at each code, fitted as
       conductance against V(tap) - vcm
   * - rin, rf, cf
     - gain network with tap, sum and out driven, four DC points and one 1 MHz point a mode
   * - csum
     - the gain network's share at 1 MHz plus the amplifier's input capacitance at 100 kHz
   * - vos, g1 to g7
     - amplifier in the inverting network (the fitted Rin and Rf, 10 pF load), DC sweep of the
       input, V(vcm) - V(sum) against V(out) from 0.19 to 1.01 V
   * - rout
     - the same amplifier with its feedback opened for AC by a large inductor, output
       impedance at the unity-gain frequency with the 10 pF load taken out
   * - ugf
     - unity-gain frequency of the same AC run, raised by the pole of rout and 10 pF so that
       the model's gain is unity at the same frequency
   * - sr_rise, sr_fall
     - full-scale input steps in the same network, 30 % to 70 % of the output step

The row model_inl compares the model's INL with the transistors' at every code, each against
its own line through codes 0 and 63, and model_linearity judges the model's own INL with the
end-point checks of the inl row. The model carries settling through its unity-gain
frequency, slew rates, output resistance, Cf and C(sum). Its full-scale settling
(`make model-settling`) is within 0.15 us (18 %) of the transistors' in fast mode and up to
0.49 us (19 %) short of it in low-power mode, at the slow corner. The amplifier's second
pole and the slewing of its inner stages are not modelled, so the settling rows are judged on
the transistors alone.

Offset trim
-----------

The trim moves the OTA's non-inverting input. inp is fed through its 400 kOhm and 1 pF
network from vtrim, a tap of a resistor string in strumdac_trim whose tap at code 0 is the vcm
pin itself. An input-referred shift at inp moves out by twice as much, like the offset that it
cancels, and the gain network is not touched. Each mode has its own 6-bit two's-complement code
(trim[5:0]), loaded with the mode.

The string has 56 equal res_high_po_0p35 units (Ru) between Rtop, fed from vddi, and Rbot,
returned to vss. Rtop and Rbot are 38 and 42 segments of 20 Ru each, so
(Rtop + 32 Ru) / (Rbot + 24 Ru) is 11 / 12, the ratio in which AR's divider sets vddi against
vcm, and unit tap 24 sits at vcm with no current from the pin. The string is 1656 Ru in all, so
the step is vddi / 1656, a ratio of like resistors times vcm that moves neither with the supply
nor with process and temperature beyond the resistors' matching. Two 8-to-1 transmission-gate
trees pick the taps:

* the fine tree connects vtrim to one of unit taps 24 to 31, chosen by trim[2:0];
* the coarse tree connects the vcm pin to one of taps 0, 8, ..., 56, chosen by trim[5:3] read
  as a signed number (the tree takes tr5, tr_b4 and tr_b3 as its select lines), so that the vcm
  connection moves down by 8 units for every step of trim[5:3].

V(vtrim) - V(vcm) is then about code x vddi / 1656 for every code from -32 to 31, and at code 0
both trees land on tap 24. The fine tree carries no DC current, because inp draws none. The
coarse tree carries the difference between the currents above and below the vcm tap, up to
about 22 nA at the end codes.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - Ru
     - res_high_po_0p35, 1.38 um (2.34 kOhm)
     - 0.3 uA x Ru gives a step of 0.7 mV
   * - Rtop, Rbot
     - 38 and 42 segments of 46 um (20 Ru, 46.7 kOhm each), 1.78 and 1.96 MOhm
     - the 11 / 12 balance at code 0, and 0.3 uA from 1.15 V
   * - fine tree
     - nfet_01v8_lvt 4 / 0.15 and pfet_01v8_lvt 4 / 0.35, three gates in series
     - no DC current
   * - coarse tree
     - nfet_01v8_lvt 36 / 0.15 and pfet_01v8_lvt 36 / 0.35, three gates in series
     - about 6 kOhm a gate at 0.6 V, ss and 0 C, so the three stay near 18 kOhm, under 24 kOhm
   * - top switch
     - pfet_01v8_lvt 1 / 0.35 from vddi, gate on_b, n-well on vdd
     - the well is never forward-biased while vddi is clamped low
   * - bottom switch
     - nfet_01v8 1 / 0.15 to vss, gate on
     - about 1 kOhm against Rbot's 1.96 MOhm

Power-down opens the string at both ends, so it floats at vcm through the coarse tree and draws
nothing.

Within one coarse setting the step is I x Ru, where I is the current of the part of the string
between vtrim and the pinned vcm tap. Every coarse step moves 8 units from one part to the other,
so that current falls by about 1 % a coarse step toward either end, and the single step across a
coarse boundary loses the deficit of every code below it: about 0.50 mV across 23 to 24 and -25
to -24 at typical, down to 0.43 mV at the slow corner and 0 C, where the coarse tree's resistance
adds its share. The loss follows from pinning a tap of a string whose step is 1/800 of vddi - vcm,
whatever the sizes. The mean step and the range are not affected, and the search keeps the better
of the two codes at the sign change, so the residual stays within half of the local step.

The search finds each mode's code per mismatch sample. It starts at code 0 and moves by the sign
of the offset in halving steps (16, 8, 4, 2, 1), takes one more step where it stops at -31 with
the offset still positive, so that -32 is reached, keeps the better of the two codes at the sign
change, and prints the residual and the code. A sample whose offset does not change sign over
the codes counts as 999 mV. The trim bench runs one ngspice session a sample and mode, so the
sample's mismatch holds through every code. It measures the offset as the offset bench does
(amplifier in its gain network, tap at vcm, offset = v(sum) - v(vcm)) with strumdac_trim driving
vtrim, then the same code at 0 C, at 70 C and at 1.32 V, the offsets at codes -32 and 31 and on
both sides of four coarse boundaries, and the supply current at code 0 with the string on and
off. The current is taken from operating points, since the string is a resistive path. One run
takes about 4.6 s of CPU time, and the 92 runs of the sign-off configuration about 7 CPU-minutes.

Results with the amplifier and the trim block extracted (`signoff sim signoff/strumdac.toml trim`
at each corner, 40 samples a mode at typical, the corners at 0 C and 70 C in both modes; run of
commit ad6221e):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow
     - fast
   * - trim_residual, 40 samples, both modes
     - max 1 mV
     - 0.340 mV
     -
     -
   * - trim_drift (0 C, 70 C, 1.32 V), same samples
     - max 2 mV
     - 0.408 mV
     -
     -
   * - trim_step, both modes, 0 and 70 C
     - 0.5 to 0.95 mV
     - 0.661 to 0.668 mV
     - 0.658 to 0.661 mV
     - 0.667 to 0.675 mV
   * - trim_range, smaller direction
     - min 15 mV
     - 20.39 mV
     - 20.43 mV
     - 20.65 mV
   * - trim_current
     - max 1 uA
     - 0.29 uA
     - 0.27 uA
     - 0.33 uA

The untrimmed offsets of those samples lie between -5.05 and 7.33 mV in low-power mode and
-3.53 and 4.97 mV in fast mode, and the codes found between -11 and 7. The smallest single step
across a coarse boundary is 0.49 to 0.50 mV at typical, 0.43 mV at the slow corner and 0.51 mV
at the fast corner, and 0.30 mV in the worst mismatch sample, where the units' own mismatch
(about 4 % a unit) adds to the loss. The vcm pin carries up to 21 nA at typical and 26 nA at the
fast corner at the end codes, and 2 nA at code 0.

Hazards that the design answers:

* The string's current could flow through the vcm pin's source impedance. It is balanced by
  the Rtop / Rbot ratio, and the pin current is printed by the trim bench.
* AR's offset and the string's own mismatch do not enter the untrimmed offset. At code 0 vtrim
  and the vcm pin meet on one node, so neither can, except through the coarse tree's resistance
  times the imbalance current.
* The tap's own impedance adds to inp's network: up to 32 units of the string and both trees,
  about 0.15 to 0.3 MOhm at the slow corner against the 400 kOhm of inp's resistor.
* A load that changes the mode changes the trim code with it. The offset changes at once, but
  the new code reaches inp through its 0.4 us filter, so out moves for about a microsecond by up
  to twice the difference of the two modes' trim voltages. The block alone settles to 0.1 mV
  within 0.62, 0.75 and 0.59 us at typical, slow and fast after a step from code 0 to -32, with
  vtrim open (row trim_settling of the block's own configuration). mode_glitch is judged at trim
  code 0.

The block is drawn with the PMOS row and its channel at the bottom, the NMOS row with its channel
above them, then the unit row with a dummy at each end and, on top, one array of the 80
segments of Rtop and Rbot, also with a dummy at each end. The unit and segment taps reach the
NMOS channel in met3 over the NMOS row, and the nets of both rows are joined in met3 between the
channels. Ties stand beside the devices at most every 10 um, since the 36 um gates are taller
than the latch-up reach of a row tap. The block is 71.2 x 195.2 um (13,904 um2), nearly three
times the 5,000 um2 budget: the segment array alone takes about 3,600 um2, the two channels
of 45 tracks each about 4,000 um2 and the two device rows about 5,700 um2, half of it empty
beside the short fine gates. It ends with no DRC error and an LVS match.

Trimmed mode change
-------------------

A trimmed part must keep out within 1 LSB (12.5 mV) when a load changes the mode, and each
mode carries its own trim code from the first time it is entered after reset. With one trim
node the offset changes at the mode edge while the new code reaches inp through its 0.4 us
filter, so out moves by twice the difference of the two modes' trim voltages for about a
microsecond. Switching inp between two settled trim nodes leaves the charge that inp's own
0.28 pF shares with the node, and needs nodes of about 5 pF each.

The inp side of the input stage is split instead. The always-on pair (i1a, i1b) and the
common-mode sense unit i3 stay on inp, fed from vtrim through 400 kOhm. The fast-only pair
(i1c, i1d) takes its gates from a node of its own, inpf, fed from a second trim output, vtrimf,
through another 400 kOhm. Neither node is switched: each holds its DC level through every mode
change, and the fast-only pair joins with its gates already at the level that trims the fast
mode.

* In low-power mode only inp acts, and the offset is that of the low-power stage plus
  V(vtrim) - V(vcm), as before. inpf moves it by less than 1e-4 of its own trim voltage.
* In fast mode the first stage sees a weighted mean of inp and inpf, so the fast-mode offset
  is V_os,fast + w_lp T_lp + w_f T_f, where T_lp and T_f are the two nodes' trim voltages. The
  weights were found from closed-loop operating points over the skew corners, 0 and 70 C and
  both supplies: w_f 0.52 to 0.58 and w_lp 0.45 to 0.49, since inp reaches o1 only through o2
  and the loads while i6 cancels its own current into o1. The fast code is searched after the
  low-power code, with inp at the low-power trim, as a user trims the part.
* inpf's trim step is twice that of vtrim (about 1.39 mV), so that the fast-mode step stays
  near 0.7 mV and every trim row keeps its limit.
* Each node has 0.5 pF to vss, and 2 pF joins the two. The leaving or joining pair's channel
  charge lands on inpf, and on its own would leave the low-power pair on inp unbalanced against
  the inn-side pair's kick on sum (at fs, 1.2 V, 70 C the fast-to-low-power peak rose from
  10.9 to 12.6 mV on the schematic). The 2 pF shares that charge with inp, as the single 1 pF
  node did, and holds the DC difference of the two trims.

vtrimf comes from strumdac_trim_fast, the trim block with units of 3.73 um, whose resistance
with its contacts is twice the 1.38 um unit's, and Rtop and Rbot of 36 and 40 segments with 4
and 8 units, which keep the 11 / 12 balance and the string's 0.3 uA. Its layout is that of
strumdac_trim, drawn by the same script from its own netlist. Both strings are opened by
power-down. Each coarse tree ties its string to the vcm pin, and the fast block's imbalance
current is twice the low-power block's, so the pin carries up to about three times the single
block's current.

The logic holds two trim registers, trim_lp and trim_fast, both reset to 0. A load writes trim
into the register that its own fast input selects, together with code, fast and en, as before.
A load with en = 0 writes without waking the macro, so both codes must be written before the
first wake: load (en = 0, fast = 0, trim = low-power code), load (en = 0, fast = 1, trim = fast
code), then loads with en = 1 that carry the code of their own mode. tr[5:0] and tr_b[5:0]
drive the low-power trim block and trf[5:0] and trf_b[5:0] the fast one.

inpf's 360 kOhm lies in strumdac_trim_fast, as eight segments of its string's kind, so that the
amplifier keeps within its 50,000 um2 with the new capacitors and channel tracks.

The fast-only units join and leave in two steps. When a group's rails connect, its units form
their channels with charge drawn from o1, and the loop carries that kick to out; on the drawn
blocks at fs, 1.2 V, 70 C this alone reached 13.7 mV, and it adds to any trimmed change. Half of
the fast-only output units (xo9 to xo12) switch on mode, and the other half (xo13 to xo16) with
both fast-only input groups on mode_d, a copy of mode delayed by about 0.4 us (up to about 1 us
at the slow crossings) by a starved inverter charging 1 pF, with sharp edges from two
restoring inverters. The pass gate's feedforward is split the same way. Each kick is then
half as large, and the loop recovers from the first before the second comes.

Rows mode_glitch_trimmed and mode_shift_trimmed judge it. For each of 40 mismatch samples at
typical, and the first 20 at the slow and fast corners, which hold the samples whose codes
differ most between the modes, the bench searches the low-power code and then the fast code on
the trim bench's reduced netlist (amplifier, gain network, both trim blocks and the logic, with
a tap source of the selector's impedance). From reset it then loads both codes with en = 0,
wakes the part in fast mode, enters low-power mode for the first time and fast mode again, and
prints the peak excursion in each direction, the recovery to 0.5 LSB and the settled shift
between the modes. A code written into the wrong register is caught by the logic bench (planted
fault trim_register_by_held_mode). The untrimmed mode_glitch keeps its row at trim code 0, and
the crossings configuration simulates the drawn blocks from their extractions, so that
mode_glitch and mode_shift hold at every crossing on the drawn core.

Low-power units
---------------

The plan for this release keeps every input unit on in low-power mode and switches load and
output units instead, so that the first-stage transconductance, and the offset referred from
the loads, is the same in both modes. With the cells as drawn it can be made in three ways,
and each is expected to break a row:

* every input and cancel unit on and eight output units, as now: six more units in
  low-power mode, about 27 uA against supply_lp's 25 uA;
* the same with four output units: about 23 uA, but the first cut's low-power stage of six
  output units already moved out by 0.8 LSB at a mode change (mode_shift, 0.5 LSB);
* diode and cross-coupled loads split into two units each, half of them switched: four more
  units in an amplifier of 49,531 um2 against its 50,000 um2 row.

The review (design review, T8) confirmed the first and third and found the second's rejection
unshown, since the first cut's figure predates the gain network's mode unit, and it named a
fourth way (every input unit on, the low-power cell current lowered by about 12 % through the
mode resistor), untried and close to AN's floor at the fast corner. None is shown to keep every
row, so the first release's unit split stays, and the trim removes each mode's offset with its
own code.

Power-down
----------

en low (on = 0 and on_b = vdd from the register, the reset state) turns the macro off. Every
power-down gate is driven from on, on_b or the selector's root lines, so no gate floats while
off.

.. list-table::
   :header-rows: 1

   * - block
     - device
     - size (W / L, um)
     - while off
   * - strumdac_bias
     - pfet_01v8 from the pass gate (drive) to vdd
     - 1 / 0.15
     - the pass device is off and vddi falls
   * - strumdac_bias
     - nfet_01v8 from vddi to vss
     - 1 / 0.5
     - vddi at vss although the pass device leaks 0.23 uA at the fast corner
   * - strumdac_bias
     - nfet_01v8 in series with XRB, pfet_01v8 in series with XRBN
     - 1 / 0.15 each
     - no tail current in AN, AP or AR
   * - strumdac_bias
     - nfet_01v8 from vbn to vss
     - 1 / 0.5
     - vbn at vss
   * - strumdac_selector
     - the root level's transmission gates, driven by s[5], s_b[5], root_p and root_p_b
     - as the tree
     - both halves of the root open, so Rin floats
   * - strumdac_gain
     - nfet_01v8 from out to vss
     - 0.42 / 1
     - out at vss (under 25 kOhm at the slow corner); sum follows it through Rf
   * - strumdac_string
     - 168 pfet_01v8 of 20 um between the vrefh pin and t64, n-well on vrefh
     - 3,360 / 0.18
     - string open at the top
   * - strumdac_selector
     - nfet_01v8_lvt in the well divider, one segment above vsn
     - 4 / 0.15
     - vsn at vss and vsp at vdd through their own segments
   * - strumdac_trim
     - pfet_01v8_lvt at the top of the trim string, nfet_01v8 at its bottom
     - see Offset trim
     - the trim string floats at vcm

The register gates the root level of the selector with en: s[5] and s_b[5] are both low while
off, and the root's PMOS take root_p and root_p_b, both high while off, so neither half of the
tree conducts. Rin then floats behind the root, and the gain path needs no switch at sum, where
a gate's mismatch would enter Rf / Rin and its capacitance C(sum). sum rests at out's level
through Rf, so no gate of the OTA floats.

vbp follows vddi down through AP's divider and stays above it, so no PMOS well is forward-biased.
The feedforward device XMFF has its gate at vdd while off and its source and drain on mode_b, so it
carries no current in either mode.

Only a PMOS passes vrefh at 1 V with its gate at vss. While off, its gate at vdd rests only
0.2 V above vrefh at the lowest supply, where an lvt device leaks about 1 nA/um at fs and 70 C,
so the switch is a standard-vt device at 0.18 um, whose channel leaks less than its junctions.
It works near its threshold when cold, so its n-well sits on vrefh, which takes the 0.2 V of
body bias off it, and 3,360 um give 12 Ohm at the slow corner. Its drop shortens every tap step,
by 0.09 % at the slow corner, and the selector's code-0 input is t64 below it. The transfer
bench prints the switch's share of the end-point LSB from the DC drop across it at codes 0 and
63 (row pd_switch_share).

Drawn core
----------

Every analog block is drawn by a short Magic script of its own in layout/, and each is signed
off as a block of kind analog (DRC, LVS, capacitance-only extraction and one row that the
extraction can move) before the macro's benches simulate its extraction.

.. list-table::
   :header-rows: 1

   * - block
     - matching and floorplan
     - row of its own configuration
   * - strumdac_amp
     - input and common-mode units interdigitated about a common centre in the deep n-well,
       replica inside the array, PMOS on vbp in an n-well apart, MIM over the devices
     - out within 25 mV of vcm, area at most 50,000 um2
   * - strumdac_string
     - eight columns of eight units running up and down in turn, a shorted dummy strip at
       each column end, taps in code order toward the selector, the power-down switch
       (four cells of 42 fingers) in its own n-well on vrefh beside the top of the string,
       with a well tap down each side
     - tap INL over 40 samples at the slow corner, 0.1 LSB
   * - strumdac_selector
     - one band a tree level, NMOS in one p-well at vsn in deep n-well, PMOS in one n-well at
       vsp, the well divider beside them with its power-down switch above the open jumper
     - selector_share at the three corners, 0.15 LSB
   * - strumdac_gain
     - Rin and Rf segments alternating with a dummy at each end, trim units, the mode
       switch with its dummies and out's power-down pull-down at the sum end, Cf over the
       bars
     - capacitance at sum, Cf excluded, 0.33 pF
   * - strumdac_trim
     - unit row with a dummy at each end under one array of Rtop and Rbot segments, PMOS and
       NMOS rows each with its own channel below it, ties every 10 um
     - settling of vtrim after a code step from 0 to -32, 1 us

The drawn areas are 49,807 um2 (amplifier), 28,391 um2 (selector), 8,404 um2 (string),
3,506 um2 (gain network) and 13,904 um2 (trim), by each block's own configuration. The
string is over its 6,000 um2 budget by its power-down switch, and the trim is nearly three
times the 5,000 um2 first estimate (see the design notes); the blocks and the logic's
3,600 um2 die stay within the macro's 0.12 mm2.

The selector's fingers are joined into one device of the summed width with nf fingers in the
netlist that the benches simulate, which its script extracts with Magic, since ngspice ran the
separate fingers about 15 times slower. Such a device takes one mismatch draw for its whole
area, where copies under a multiplier would share the draw of a single finger.

