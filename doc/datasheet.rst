strumdac datasheet
==================

strumdac is a 6-bit voltage-output DAC macro for SKY130. The output is
0.2 V + code x 12.5 mV (0.2000 V at code 0, 0.9875 V at code 63) into 10 pF. The code and
the mode are loaded together on a rising clock edge while load is high, and a pin selects
a fast mode or a low-power mode.

The amplifier (OTA and bias network, strumdac_amp) is drawn, and every figure of a bench that
contains it is simulated from its extracted layout (C only). The string, selector, gain
network and the logic's kit cells are simulated from their schematics with junction areas
and estimated wire loads. The logic is also simulated in Icarus and placed and routed by the
stock OpenROAD flow, and a Verilog-A model of the analog core is fitted at each corner. Each
table says which netlist or model gave each row.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 to 1.32 V; the deep n-wells are tied to vdd, the substrate to vss
   * - vrefh, vrefl
     - analog in
     - 1.0 V and 0.2 V, the ends of the 12.8 kOhm string; their current is not supply
       current
   * - vcm
     - analog in
     - 0.6 V; drives gates and the balance points of the two trim strings (up to about 75 nA
       at the end trim codes, see Offset trim)
   * - out
     - analog out
     - 0.2 V + code x 12.5 mV into 10 pF
   * - clk
     - digital in
     - register clock, 50 MHz at most
   * - rst_n
     - digital in
     - asynchronous reset, active low: code 0, low-power mode, powered down, both trim codes
       0; must rise while load is low
   * - load
     - digital in
     - sampled on the rising clk edge; when high, code, fast and en are taken together, and
       trim into the register of the mode that fast selects
   * - code[5:0]
     - digital in
     - output code
   * - fast
     - digital in
     - 1 selects fast mode, 0 low-power mode, taken with load
   * - en
     - digital in
     - 1 powers the macro up, 0 powers it down, taken with load
   * - trim[5:0]
     - digital in
     - offset trim code of the mode that fast selects, two's complement, taken with load; 0
       adds no shift

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 1.2 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - vrefh, vrefl, vcm
     - 1.0 V, 0.2 V and 0.6 V, each through 100 Ohm
   * - Load on out
     - 10 pF

Operation
---------

The code selects tap t(64 - code) of the string, so that the output, 1.2 V minus the tap,
rises with the code. The inversion is made in the wiring of the selector tree alone. The
amplifier is an inverting stage around vcm: Rin of 400 kOhm, Rf of 400 kOhm plus a
13 kOhm unit that restores the gain lost to the string and selector resistance, the
reference pins and the amplifier's gain, and a lead capacitor Cf matched to the summing
node. In fast mode a switch puts a 36 kOhm unit across that trim unit, so that the end
points of both modes agree, and dummies beside the switch take back its channel charge.

The OTA's inverter cells (nfet_01v8 1.5/3 um in an isolated p-well, pfet_01v8_lvt
2.5/2.5 um) run from an internal rail vddi of about 1.145 V, held by loop AR through a
40 um lvt pass device whose gate capacitor to vdd sets the loop's dominant pole. Loop AN
holds the trip point of every cell at vcm through the NMOS p-wells (vbn, 22 pF). Loop AP
sets the PMOS n-wells (vbp, 4 pF) from a PMOS replica with a low, defined gain, so that the
cell current follows the process corner within the allowed forward bias: about half of
typical at the slow corner and twice at the fast corner. In low-power mode the fast-only
units of every OTA inverter are switched off (eight of the sixteen output units stay on),
and the replica takes one unit with a three times larger set resistor, so that the wells sit
at the same voltages in both modes.

Digital interface
-----------------

The code, the mode, the power state and the two trim codes are held in twenty flip-flops that
are clocked through a clock gate (dlclkp_1) enabled by load. On a rising edge of clk with load
high, code[5:0], fast and en are taken together, and trim[5:0] goes into the trim register of
the mode that fast selects. The other mode's trim register keeps its code. While load is low
the registers receive no clock edge, so the output holds whatever the inputs do. rst_n clears
every register at once (code 0, low-power mode, powered down, both trim codes 0). It must rise
while load is low, when the gate holds the register clock still, so the release of reset needs
no timing.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Reset
     - Drives
   * - code_q
     - 6
     - 0
     - s[5:0], s_b[5:0] (selector)
   * - fast_q
     - 1
     - 0 (low-power mode)
     - mode, mode_b (amplifier)
   * - en_q
     - 1
     - 0 (powered down)
     - on, on_b (every block); with code_q[5], the selector root's s[5], s_b[5], root_p and
       root_p_b
   * - trim_lp_q
     - 6
     - 0
     - tr[5:0], tr_b[5:0] (low-power trim block); written by a load with fast = 0
   * - trim_fast_q
     - 6
     - 0
     - trf[5:0], trf_b[5:0] (fast trim block); written by a load with fast = 1

The times below are in ns at the macro's pins, against the rising edge of clk. They include
the clock gate's own delay and the clock tree inside the macro, and come from the routed
logic with extracted wires and a 5 % derate (the flow bench of the sign-off run named in
README.md, build/flow/timing.txt). The kit has no Liberty at 1.2 to 1.32 V, so the slow
corner is its ss_n40C_1v28 library and the fast corner its ff_n40C_1v56 library, the nearest
to the supply range. A negative hold time means that the input may change that long before
the edge. The transistor-level function bench runs the same synthesised netlist at 1.2 V and
1.32 V.

.. list-table::
   :header-rows: 1

   * - Input
     - Corner
     - Setup
     - Hold
   * - code
     - slow
     - 4.006
     - -1.578
   * - fast
     - slow
     - 3.998
     - -1.650
   * - load
     - slow
     - 5.538
     - -3.703
   * - code
     - fast
     - 0.452
     - -0.267
   * - fast
     - fast
     - 0.450
     - -0.278
   * - load
     - fast
     - 0.791
     - -0.672

.. list-table::
   :header-rows: 1

   * - Output
     - Corner
     - Clock to output, min
     - Clock to output, max
   * - s
     - slow
     - 4.826
     - 5.438
   * - s_b
     - slow
     - 4.318
     - 5.026
   * - mode
     - slow
     - 4.097
     - 4.962
   * - mode_b
     - slow
     - 3.841
     - 4.447
   * - s
     - fast
     - 0.847
     - 0.951
   * - s_b
     - fast
     - 0.763
     - 0.860
   * - mode
     - fast
     - 0.719
     - 0.836
   * - mode_b
     - fast
     - 0.656
     - 0.768

Power-up and mode change
------------------------

After power-up, rst_n must be held low until vdd has settled, which leaves code 0 in
low-power mode, trim code 0 and the macro powered down. The first load must set en = 1. The
bias loops and the amplifier need no start-up help. The startup bench ramps vdd in 10 us,
loads code 42 with en = 1 in either mode 2.35 us after the end of the ramp and finds the
output within 0.5 LSB of its settled value 8.0 us (typical), 11.0 us (slow)
and 5.6 us (fast) after the end of the ramp at most, the wake-up included. The
settled output agrees with the same core's DC output at that code and mode within
0.026 LSB (sign-off run, every block extracted). The bias loops settle their
current over some 30 us after the wake at the slow corner.

The mode is loaded together with the code. A change of mode with the code held moves the
settled output by 0.09 LSB (typical), 0.24 LSB (slow) and 0.16 LSB (fast) at most, at codes 0
and 63. Half of the fast-only output units switch with the mode, and the rest of the fast-only
units about 0.4 us later (up to about 1 us at the slow crossings), so that out recovers from
the first step before the second comes. While the mode changes, out stays within 4.6 mV
(typical), 5.1 mV (slow) and 7.4 mV (fast) of its level before the edge, in either direction,
at codes 0, 32 and 63 and trim code 0 (mode bench, sign-off run, every block extracted), and
within 7.9 mV at every crossing. A trimmed part whose codes were written as under Offset trim
stays within 5.3 mV over 40 mismatch samples at typical and 9.2 mV over 8 samples at the slow
and fast corners (trim glitch bench). A supply step between 1.2 and 1.32 V in 1 us moves out
by 8.2 mV at most (supply_step bench). The fast-mode idle current is 1.54 to 1.58 times the
low-power one over the three corners (function bench).
After a load that changes the code or the mode, the output settles within the times of the
rows settle_fast and settle_lp below, once the bias loops have settled after a wake. A step
loaded sooner after a wake settles more slowly.

Power-down
----------

A load with en = 0 turns the macro off. The pass device, every loop amplifier and its bias,
the OTA, the selector's well divider, the trim string and the string's top switch are off,
the selector's root is open, so Rin floats, and out is pulled to vss through about 25 kOhm.
clk should be held still while the macro is off, since a running clock draws current in the
register's clock gate. A load with en = 1 wakes the macro with the code, mode and trim loaded
with it. While it wakes, out rises from vss and overshoots the final level by up to about
0.1 V at code 63 before it settles (power-down curves).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Row
     - Limit
   * - vdd current while off
     - pd_current_typical, pd_current_fast
     - 0.1 uA typical, 1 uA fast corner
   * - current from vrefh and from vrefl while off, codes 0, 32 and 63
     - pd_reference_current
     - 0.01 uA
   * - out while off
     - pd_out
     - 10 mV
   * - forward bias of any well while off
     - pd_wells
     - 0.1 V
   * - from the load of en = 1 to out within 0.5 LSB
     - wake_fast, wake_lp
     - 10 us fast mode, 25 us low-power mode
   * - the string switch's share of the end-point LSB, at codes 0 and 63
     - pd_switch_share
     - 0.5 %

The figures at the three corners are in README.md; the curves are under Curves.

Offset trim
-----------

trim[5:0] adds a two's-complement code times about 0.67 mV to the amplifier's
input-referred offset in the mode that fast selects, so out moves by twice that. Code 0 adds
nothing. The range is -32 to +31 steps, 20 mV or more each way. Each mode has its own code in a
register of its own, because the units that switch with the mode carry their own mismatch.

The low-power code drives a trim string whose output feeds inp, the gates of the input units
that are on in both modes. The fast code drives a second string, with twice the step, whose
output feeds inpf, the gates of the fast-only input units. Neither input is switched, so a mode
change leaves both trim voltages where they are, and out moves by no more than the untrimmed
mode glitch and the difference of the two modes' residuals. In fast mode both inputs act, with
weights of about 0.45 (inp) and 0.55 (inpf), so the fast code is found with the low-power code
already loaded. The two strings draw about 0.55 uA from the internal rail. Each ties its
balance point to the vcm pin, which carries up to about 20 nA at the end codes of the
low-power block and 55 nA at those of the fast block (trim bench, slow corner).

Both codes are written before the first wake, with loads that keep en = 0:

1. rst_n, then a load with en = 0, fast = 0 and the low-power trim code.
2. A load with en = 0, fast = 1 and the fast trim code.
3. Loads with en = 1 from then on, each with the trim code of the mode that it selects.

A load with en = 1 that carries a trim code writes it, so a part woken without step 2 enters
fast mode for the first time with trim code 0 in that register.

The codes are found at test with the macro at the customer's supply and temperature, the
low-power code first:

1. Load low-power mode with code 32 and trim 0, and compare out with the ideal 0.6 V (or
   compare the offset at sum where it can be reached).
2. Move the trim code by the sign of the error in halving steps (16, 8, 4, 2, 1, and one
   more step to reach -32), loading the mode and the candidate code each time. Compare out
   only after it has settled from each load. The trim voltage reaches the OTA's inputs
   through the filter at the amplifier's trim input, so a change of trim code settles more
   slowly than a code step.
3. Of the two codes on either side of the sign change, keep the one with the smaller error.
4. With the low-power code stored, search the fast code the same way with loads in fast mode.
5. Write both codes as above, and load each with its own mode from then on.

The trim bench runs this search on 40 mismatch samples in each mode at the typical corner and
judges the residual, its drift with the same code at 0 C, 70 C and 1.32 V, the step at every
corner, mode and temperature, the range and the current (rows trim_residual, trim_drift,
trim_step, trim_range and trim_current). The trim glitch bench searches both codes of each
sample in the same way, writes them through the logic from reset, and changes the mode with
them (rows mode_glitch_trimmed, mode_glitch_trimmed_corners and mode_shift_trimmed). The plot
below sets its 40 trimmed samples beside the untrimmed change at trim code 0.

.. image:: img/mode_trimmed.png

Mode changes at code 0, typical, every block extracted (sign-off run named in README.md): the
40 trimmed samples of the trim glitch bench, each from its own searched codes, and the mode
bench's untrimmed change without mismatch. The grey band spans +-1 LSB.

Characteristics
---------------

From the sign-off run named in README.md, worst over both modes where a row is judged in
both. The slow corner is ss, 1.2 V, 0 C with resistors and capacitors high, the fast corner
ff, 1.32 V, 70 C with resistors and capacitors low. The netlist column says what each row's
bench simulated: extracted where it ran the drawn amplifier, string, selector and gain
network from their extracted layouts, amplifier schematic where the bias and loop benches
take the OTA and the bias network apart from their schematics (the gain network extracted),
model, extracted where it compared the Verilog-A model with the transistors, RTL, gate-level
for the Icarus benches, and routed for the flow. Every row is met. The logic rows are judged
once, by the logic bench and the flow at their own Liberty corners. zero_error is code 0's
distance from 0.2 V and gain_error the end-point step's from 12.5 mV, without mismatch
(transfer bench). The gain network is set for 100 Ohm at each reference pin, so with a
stiffer source the gain is high and both rows fail. mode_glitch and supply_step are the
largest distance of out from its level before a mode change or a 1 us supply step between
1.2 and 1.32 V, in both directions.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow
     - fast
     - unit
     - netlist
   * - function_typical
     - max 1
     - 0.188
     -
     -
     - LSB
     - extracted
   * - function
     - max 1
     - 0.188
     - 0.244
     - 0.187
     - LSB
     - extracted
   * - inl
     - max 1
     - 0.169
     - 0.182
     - 0.182
     - LSB
     - extracted
   * - dnl
     - max 0.5
     - 0.0191
     - 0.023
     - 0.0339
     - LSB
     - extracted
   * - inl_yield
     - min 0.95
     -
     - 1
     -
     -
     - extracted
   * - offset
     - max 25
     - 8.05
     -
     -
     - mV
     - extracted
   * - offset_sigma (stretch)
     - max 3
     - 3.02
     -
     -
     - mV
     - extracted
   * - phase_margin
     - min 55
     - 74.7
     - 75.7
     - 70.4
     - deg
     - extracted
   * - settle_fast
     - max 2
     - 0.764
     - 1.37
     - 0.507
     - us
     - extracted
   * - settle_lp
     - max 20
     - 1.33
     - 1.68
     - 1.03
     - us
     - extracted
   * - supply_fast
     - max 60
     - 34.4
     -
     -
     - uA
     - extracted
   * - supply_lp
     - max 25
     - 22.1
     -
     -
     - uA
     - extracted
   * - bias_loop_margin
     - min 55
     - 82.4
     - 79.5
     - 84.1
     - deg
     - amplifier schematic, gain network extracted
   * - startup
     - max 100
     - 7.27
     - 10.1
     - 5.06
     - us
     - extracted
   * - model_inl
     - max 0.25
     - 0.032
     - 0.0563
     - 0.0223
     - LSB
     - model, extracted
   * - logic_bench
     - max 0
     - 0
     -
     -
     -
     - RTL, gate-level
   * - logic_reset
     - max 0
     - 0
     -
     -
     -
     - RTL, gate-level
   * - logic_setup_slack
     - min 0
     - 0.546
     -
     -
     - ns
     - routed
   * - logic_hold_slack
     - min 0
     - 0.247
     -
     -
     - ns
     - routed
   * - logic_route
     - max 0
     - 0
     -
     -
     -
     - routed
   * - selector_share
     - max 0.15
     - 0.0448
     - 0.0893
     - 0.024
     - LSB
     - extracted
   * - trip_error
     - max 20
     - 0.0731
     - 0.0746
     - 0.0461
     - mV
     - amplifier schematic, gain network extracted
   * - rail_ripple
     - max 1
     - 0
     - 0
     - 0
     - mV
     - amplifier schematic, gain network extracted
   * - junction_current
     - max 1
     - 0.000241
     - 0.000915
     - 0.0178
     - %
     - amplifier schematic, gain network extracted
   * - zero_error
     - max 0.25
     - 0.125
     - 0.129
     - 0.108
     - LSB
     - extracted
   * - gain_error
     - max 0.5
     - 0.227
     - 0.412
     - 0.329
     - %
     - extracted
   * - mode_ratio
     - min 1.5
     - 1.57
     - 1.54
     - 1.58
     -
     - extracted
   * - an_range
     - min 30
     - 89.6
     - 69.2
     - 128
     - mV
     - amplifier schematic, gain network extracted
   * - ap_range
     - min 30
     - 174
     - 326
     - 64.8
     - mV
     - amplifier schematic, gain network extracted
   * - ar_range
     - min 30
     - 258
     - 296
     - 106
     - mV
     - amplifier schematic, gain network extracted
   * - startup_state
     - max 1
     - 0.000119
     - 0.0306
     - 0.000362
     - LSB
     - extracted
   * - forward_bias_hot
     - max 0.35
     -
     -
     - 0.283
     - V
     - amplifier schematic, gain network extracted
   * - forward_bias_cold
     - max 0.5
     -
     - 0.415
     -
     - V
     - amplifier schematic, gain network extracted
   * - mode_shift
     - max 0.5
     - 0.0943
     - 0.237
     - 0.158
     - LSB
     - extracted
   * - mode_glitch
     - max 12.5
     - 4.57
     - 5.08
     - 7.36
     - mV
     - extracted
   * - mode_glitch_trimmed
     - max 12.5
     - 5.28
     -
     -
     - mV
     - extracted
   * - mode_glitch_trimmed_corners
     - max 12.5
     -
     - 9.18
     - 7.26
     - mV
     - extracted
   * - mode_shift_trimmed
     - max 0.5
     - 0.202
     -
     -
     - LSB
     - extracted
   * - supply_step
     - max 12.5
     - 5.81
     - 8.2
     - 7.16
     - mV
     - extracted
   * - model_linearity
     - max 1
     - 0.194
     - 0.224
     - 0.198
     - LSB
     - model, extracted
   * - pd_current_typical
     - max 100
     - 3.39
     -
     -
     - nA
     - extracted
   * - pd_current_fast
     - max 1000
     -
     -
     - 332
     - nA
     - extracted
   * - pd_reference_current
     - max 10
     - 0.23
     - 0.327
     - 2.03
     - nA
     - extracted
   * - pd_out
     - max 10
     - 0.00191
     - 0.000583
     - 0.0326
     - mV
     - extracted
   * - pd_wells
     - max 0.1
     - -6.91e-09
     - 3.66e-05
     - -2.7e-09
     - V
     - extracted
   * - wake_fast
     - max 10
     - 4.47
     - 7.3
     - 2.17
     - us
     - extracted
   * - wake_lp
     - max 25
     - 5.11
     - 8.11
     - 2.76
     - us
     - extracted
   * - pd_switch_share
     - max 0.5
     - 0.0524
     - 0.0897
     - 0.0362
     - %
     - extracted
   * - trim_residual
     - max 1
     - 0.367
     -
     -
     - mV
     - extracted
   * - trim_drift
     - max 2
     - 0.435
     -
     -
     - mV
     - extracted
   * - trim_step
     - 0.5 to 0.95
     - 0.661 to 0.691
     - 0.658 to 0.709
     - 0.667 to 0.685
     - mV
     - extracted
   * - trim_range
     - min 15
     - 20.4
     - 20.5
     - 20.7
     - mV
     - extracted
   * - trim_current
     - max 1
     - 0.585
     - 0.532
     - 0.67
     - uA
     - extracted

Behavioural model
-----------------

model/strumdac.va (module strumdac_model) describes the analog core for system simulation,
from vrefh, vrefl, vcm, the select lines s0 to s5, mode, vdd and vss to out. It is compiled by
OpenVAF (``make model``, build/model/strumdac.osdi) and loaded in ngspice with pre_osdi. Its
equations and parameters are given in the architecture document. The model bench fits the
parameters at the corner under test from runs of the string and selector and of the drawn
amplifier from its extracted layout in each mode, and writes them as an instance card
(strumdac_model.inc in its run folder). It then runs the model and the transistor linearity
bench over the 64 codes. In the sign-off run the model's INL is within 0.013 LSB of the
transistors' at every code, corner and mode (row model_inl, 0.25 LSB), and the model's own
worst INL is 0.171, 0.187 and 0.181 LSB at the typical, slow and fast corners (row
model_linearity).

``make model-settling`` compares the model's full-scale settling (code 0 to 63 and back into
10 pF, to 0.5 LSB, worst edge) with the transistor settling bench at the three corners (run
on 2026-12-24 on the circuit of the first release, amplifier extracted, model fitted at each
corner; not rerun on the drawn core). The model settles within 18 % of the transistors in fast mode and up to 19 % early
in low-power mode. Its amplifier has a single pole, so the settling rows are judged on the
transistors alone.

.. list-table::
   :header-rows: 1

   * - corner
     - mode
     - transistors, us
     - model, us
     - difference, us
   * - typical
     - fast
     - 0.796
     - 0.938
     - +0.142
   * - typical
     - low-power
     - 1.665
     - 1.323
     - -0.342
   * - slow
     - fast
     - 1.258
     - 1.279
     - +0.021
   * - slow
     - low-power
     - 2.640
     - 2.149
     - -0.491
   * - fast
     - fast
     - 0.771
     - 0.817
     - +0.046
   * - fast
     - low-power
     - 1.088
     - 1.125
     - +0.037

``make model-yield`` runs the model's INL over 1,000 fixed-seed draws of string mismatch in
each mode at the slow corner (run on 2026-12-24 on the circuit of this release), with the
other parameters from that corner's fit. The string unit's sigma, 0.502 %, comes from the
kit's mismatch parameters for the res_high_po body and its contact heads, with the head share
of a unit's resistance (0.192) from a run of one strip at the slow corner. No draw fails.

.. list-table::
   :header-rows: 1

   * - mode
     - draws within 1 LSB INL
     - worst INL, LSB
     - INL without mismatch, LSB
   * - fast
     - 1000 of 1000
     - 0.217
     - 0.158
   * - low-power
     - 1000 of 1000
     - 0.236
     - 0.175

Crossings
---------

The same run judges the short benches at thirteen crossings of the supply, temperature and
process ranges (signoff/strumdac_crossings.toml), with the limits of the rows above. Every
drawn block is simulated from its extraction there, as at the three corners; the bias and loop
benches take the OTA and the bias network apart from their schematics. The powerdown bench runs
at the five 70 C crossings.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_hi_cold
     - ff_lo_hot
     - ff_lo_cold
     - tt_hi_hot
     - ss_lo_cold_rlow
     - ff_hi_hot_rhigh
     - sf
     - fs
     - ff_hi_cold
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - unit
     - netlist
   * - inl
     - max 1
     - 0.175
     - 0.19
     - 0.169
     - 0.166
     - 0.212
     - 0.163
     - 0.181
     - 0.19
     - 0.157
     - 0.206
     - 0.171
     - 0.178
     - 0.195
     - LSB
     - extracted
   * - dnl
     - max 0.5
     - 0.0202
     - 0.0589
     - 0.0187
     - 0.0234
     - 0.0279
     - 0.0245
     - 0.02
     - 0.0278
     - 0.0186
     - 0.0247
     - 0.0191
     - 0.0193
     - 0.209
     - LSB
     - extracted
   * - phase_margin
     - min 55
     - 74.5
     - 72.7
     - 70.4
     - 74.1
     - 65.8
     - 65.6
     - 72.3
     - 79
     - 68.1
     - 69.9
     - 73.4
     - 77.6
     - 80.8
     - deg
     - extracted
   * - bias_loop_margin
     - min 55
     - 78.1
     - 0
     - 81.9
     - 80.6
     - 72.8
     - 0
     - 0
     - 0
     - 79
     - 0
     - 0
     - 84.5
     - 0
     - deg
     - amplifier schematic, gain network extracted
   * - trip_error
     - max 20
     - 0.0873
     - 0.0512
     - 0.0733
     - 0.0671
     - 0.0681
     - 0.0701
     - 12.2
     - 0.63
     - 0.0782
     - 12.6
     - 11.5
     - 0.0157
     - 18
     - mV
     - amplifier schematic, gain network extracted
   * - junction_current
     - max 1
     - 0.000765
     - 0.0145
     - 8.24e-05
     - 0.00838
     - 0.00166
     - 0.00805
     - 0.0121
     - 0.229
     - 8.83e-05
     - 0.0051
     - 0.0298
     - 0.0245
     - 1.04
     - %
     - amplifier schematic, gain network extracted
   * - an_range
     - min 30
     - 54.3
     - 133
     - 131
     - 92.3
     - 96.5
     - 93.1
     - -134
     - 234
     - 138
     - -129
     - -134
     - 296
     - 202
     - mV
     - amplifier schematic, gain network extracted
   * - ap_range
     - min 30
     - 430
     - -46.2
     - 140
     - 164
     - 350
     - -1.48
     - 330
     - -40.7
     - 245
     - 381
     - 244
     - 36.5
     - -108
     - mV
     - amplifier schematic, gain network extracted
   * - ar_range
     - min 30
     - 351
     - 220
     - 323
     - 178
     - 231
     - 112
     - 205
     - 222
     - 253
     - 218
     - 171
     - 277
     - 184
     - mV
     - amplifier schematic, gain network extracted
   * - rail_ripple
     - max 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.012
     - 0
     - 0
     - 0
     - 0.007
     - 0.01
     - mV
     - amplifier schematic, gain network extracted
   * - forward_bias_hot
     - max 0.35
     -
     - 0.275
     -
     - 0.241
     -
     - 0.248
     -
     -
     -
     -
     - 0.345
     -
     - 0.44
     - V
     - amplifier schematic, gain network extracted
   * - forward_bias_cold
     - max 0.5
     - 0.409
     -
     - 0.268
     -
     - 0.442
     -
     -
     -
     - 0.271
     - 0.47
     -
     - 0.482
     -
     - V
     - amplifier schematic, gain network extracted
   * - forward_bias_room
     - max 0.44
     -
     -
     -
     -
     -
     -
     - 0.426
     - 0.486
     -
     -
     -
     -
     -
     - V
     - amplifier schematic, gain network extracted
   * - mode_shift
     - max 0.5
     - 0.19
     - 0.143
     - 0.12
     - 0.145
     - 0.446
     - 0.199
     - 0.194
     - 0.162
     - 0.137
     - 0.387
     - 0.0771
     - 0.158
     - 0.14
     - LSB
     - extracted
   * - mode_glitch
     - max 12.5
     - 7.64
     - 6.26
     - 4.58
     - 6.5
     - 7.76
     - 6.46
     - 4.83
     - 5.74
     - 7.4
     - 7.87
     - 4.91
     - 5.03
     - 6.81
     - mV
     - extracted
   * - pd_reference_current
     - max 10
     -
     - 1.89
     -
     - 1.11
     -
     - 2
     -
     -
     -
     -
     - 2.47
     -
     - 0.399
     - nA
     - extracted
   * - pd_current_fast
     - max 1000
     -
     - 307
     -
     - 41.5
     -
     - 332
     -
     -
     -
     -
     - 4.3
     -
     - 968
     - nA
     - extracted

The amplifier's own rows hold at every crossing. At the skew corners sf and fs the two wells
lack the authority to hold both loops inside their ranges (the trip point itself stays
within 20 mV), at fs the NMOS well exceeds its forward-bias window, and at ff with 1.2 V and
70 C AP reaches the top of its range while AN holds the trip point. These rows are listed in
signoff/pending.

Mismatch
--------

``make mismatch`` runs the offset and linearity benches over 40 fixed-seed mismatch samples
in each mode at the three corners, with the amplifier from its extracted layout (`signoff
sim`, run on 2026-12-24 on the circuit of the release before the offset trim and the power-down, and not run again since). The trim bench's 40 samples a mode at typical are under Offset trim and in the curves. Every sample of both benches also passed
its small-step check, so none latched.

.. list-table::
   :header-rows: 1

   * - corner
     - mode
     - offset sigma, mV
     - worst offset, mV
     - worst INL, LSB
     - samples within 1 LSB INL
   * - typical
     - low-power
     - 3.06
     - 6.94
     - 0.210
     - 40 of 40
   * - typical
     - fast
     - 1.88
     - 4.34
     - 0.187
     - 40 of 40
   * - slow
     - low-power
     - 3.18
     - 7.51
     - 0.219
     - 40 of 40
   * - slow
     - fast
     - 1.98
     - 4.49
     - 0.196
     - 40 of 40
   * - fast
     - low-power
     - 2.97
     - 6.63
     - 0.264
     - 40 of 40
   * - fast
     - fast
     - 1.82
     - 4.19
     - 0.192
     - 40 of 40

No sample failed. The offset sigma meets the design target of 4 mV in both modes, and the
specification's 3 mV stretch in fast mode only. The sign-off run judges offset at the
typical corner and INL yield at the slow corner, with its own seeds.

The transfer bench, over the same samples with the gain network extracted, gives the output
at code 0 against 0.2 V and the end-point gain against 12.5 mV a code. The sigma at code 0 is
close to twice the offset sigma above, as the noise gain of two gives. Every sample passed
the bench's small-step check.

.. list-table::
   :header-rows: 1

   * - corner
     - mode
     - code 0 sigma, LSB
     - code 0 range, LSB
     - gain error sigma, %
     - gain error range, %
   * - typical
     - low-power
     - 0.46
     - -1.07 to +0.74
     - 0.25
     - -0.45 to +0.85
   * - typical
     - fast
     - 0.25
     - -0.73 to +0.40
     - 0.23
     - -0.55 to +0.71
   * - slow
     - low-power
     - 0.48
     - -0.85 to +1.07
     - 0.35
     - -1.18 to +0.34
   * - slow
     - fast
     - 0.27
     - -0.76 to +0.43
     - 0.24
     - -0.48 to +0.84
   * - fast
     - low-power
     - 0.44
     - -1.01 to +0.75
     - 0.24
     - -0.75 to +0.47
   * - fast
     - fast
     - 0.24
     - -0.61 to +0.47
     - 0.23
     - -0.97 to +0.27

Layout
------

strumdac_amp is drawn by layout/strumdac_amp.tcl (``make layout``) from the kit's device
generators. The NMOS of the inverter units and the replica sit in one row in an isolated
p-well inside the deep n-well, with the input inverters and their common-mode partners
interdigitated about a common centre and dummies at the row ends and around the replica.
Every PMOS on vbp sits in one n-well 4.5 um clear of the deep n-well. The resistors are
res_high_po_0p35 bars 1 um apart, and the MIM capacitors (vddi, vbn, vbp, the pass gate, the
Miller capacitor, the capacitors of inp and inpf and the one between them, and the delayed
mode edge's 1 pF) lie over the devices and resistors. The block is 245.1 um x 202.1 um
(49,526 um2 as signoff measures it), passes the kit's DRC decks with no error and matches its
schematic in LVS (configuration signoff/strumdac_amp.toml).

The two offset trims are drawn by one script, layout/strumdac_trim.tcl, which reads the devices,
ports and unit lengths from each block's netlist (layout/strumdac_trim_fast.tcl sets the fast
block and its row's start). The coarse and fine trees sit in a PMOS and an NMOS row, the unit
string in a row of its own with a dummy at each end, and Rtop, Rbot and, in the fast block, the
360 kOhm output resistor in one array of 46 um bars above. strumdac_trim is 13,904 um2 and
strumdac_trim_fast 14,557 um2; both pass DRC and LVS (configuration signoff/strumdac_trim.toml).

.. image:: img/strumdac_amp_layout.png

The gain network is drawn by layout/strumdac_gain.tcl. The eight segments of Rin and the
eight of Rf alternate in one array of res_high_po_0p35 bars with a dummy bar at each end,
the trim units and the mode gate sit at the summing end, and Cf lies over the bars. The
block is 57.5 um x 57.6 um (3,314 um2), passes both DRC decks and matches its schematic in
LVS (configuration signoff/strumdac_gain.toml).

.. image:: img/strumdac_gain_layout.png

The string is drawn by layout/strumdac_string.tcl. Its 64 units are folded into eight
columns of eight that run up and down in turn, so that a linear gradient along the string
cancels between neighbouring columns. Each column is one res_high_po_2p85 cell turned across
the column, with a shorted dummy strip at each end. Every tap comes down on met2 to the
lower edge, where vrefl, t1 to t63 and vrefh are labelled in code order toward the selector.
The power-down switch stands beside the top of the string in four cells of 42 fingers, in an
n-well on vrefh with a tap down each side. The block is 90.3 um x 92.7 um (8,404 um2 as
sign-off measures it, against a budget of 6,000 um2), passes both DRC decks and matches its
schematic in LVS once the shorted dummies are dropped (configuration
signoff/strumdac_string.toml).

.. image:: img/strumdac_string_layout.png

strumdac_selector is drawn by layout/strumdac_selector.tcl from the same device generators.
Its 168 leaves sit in six bands, one for each level of the tree, with the inputs t1 to t64
on the lower edge in code order and tap on the upper edge. Every NMOS sits in one isolated
p-well at vsn inside a deep n-well tied to vdd, and every PMOS in one n-well at vsp, 4.8 um
clear of the deep n-well. Each NMOS band holds 128 fingers (2 to 16 for each leaf, by
level). No PMOS finger is narrower than 6 um (2 or 4 for each leaf), because an off lvt
PMOS in 1.5 um fingers leaks three times more per um than one in 6 um fingers at fs and
70 C, which at the root moved tap by 8 mV at code 32. The leaves of every band are spread
over the same width, and each node of the tree runs on one met2 track between two bands.
The node then rises to met4 in a column of its own, which joins the NMOS and PMOS halves.
The select lines run along each band on met3 and leave on met4 at the right edge. The well
divider (twelve res_high_po_0p35 bars) stands at the left, and the space above the jumper
between the fifth and sixth bars is kept clear for a power-down switch. The block is
194.5 um x 145.9 um (0.028 mm2), passes the kit's DRC decks with no error and matches its
schematic in LVS (configuration signoff/strumdac_selector.toml).

The benches simulate the selector from the netlist that the same script extracts:
capacitance only, as signoff extracts it, but with the fingers of each device joined into one
device of the summed width with nf fingers, which takes one mismatch draw for its whole area,
and the couplings under 0.2 fF (2 % of the capacitance) left out. With every finger a device of
its own (1,536 of them), ngspice ran the selector bench about 15 times slower than on the
schematic's 336 devices. Joined, the selector has 265 instances, and a linearity run takes
about as long as on the schematic.

.. image:: img/strumdac_selector_layout.png

Curves
------

The plots are made by scripts/plot_results.py from the bench folders of the sign-off run
named in README.md.

.. image:: img/inl_dnl.png

INL and DNL against the line through codes 0 and 63 at the three corners, both modes,
every block extracted.

.. image:: img/settling.png

Full-scale steps (code 0 to 63 at 1 us and back) into 10 pF at the slow corner, every block
extracted.

.. image:: img/transients.png

Output while the mode changes (upper, low-power to fast at 5 us and back at 15 us) and while
vdd steps between 1.2 and 1.32 V in 1 us (lower, fast mode), code 0, at the three corners,
measured from the level before each edge. The grey band is the 12.5 mV limit of the rows
mode_glitch and supply_step. Every block extracted.

.. image:: img/offset_histogram.png

Input-referred offset before trim over the 40 mismatch samples of the offset row at the
typical corner, both modes, every block extracted.

.. image:: img/power.png

Supply current after the load of en = 0 at code 32 in fast mode (left) and out after the load
of en = 1 at code 63 (right), at the three corners, every block extracted.

.. image:: img/trim.png

Offset at sum against the trim code at the typical corner without mismatch, at 0 C and 70 C
(left), and the offset of the 40 mismatch samples of the trim bench before trim and after the
search (right), both modes, every block extracted.

.. image:: img/model_inl.png

INL of the Verilog-A model (points) and of the transistors (lines) at the three corners, both
modes, each fitted and run by the model bench at its corner.
