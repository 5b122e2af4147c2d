strumdac datasheet
==================

strumdac is a 6-bit voltage-output DAC macro for SKY130. The output is
0.2 V + code x 12.5 mV (0.2000 V at code 0, 0.9875 V at code 63) into 10 pF. The code and
the mode are loaded together on a rising clock edge while load is high, and a pin selects
a fast mode or a low-power mode.

The amplifier (OTA and bias network, strumdac_amp) is drawn, and every figure of a bench that
contains it is simulated from its extracted layout (C only). The string, selector, gain
network and logic are simulated from their schematics with junction areas and estimated wire
loads. Each table says which netlist gave each row.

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
     - 0.6 V; drives gates only
   * - out
     - analog out
     - 0.2 V + code x 12.5 mV into 10 pF
   * - clk
     - digital in
     - register clock, 50 MHz at most
   * - rst_n
     - digital in
     - asynchronous reset, active low: code 0, low-power mode
   * - load
     - digital in
     - sampled on the rising clk edge; when high, code and fast are taken together
   * - code[5:0]
     - digital in
     - output code
   * - fast
     - digital in
     - 1 selects fast mode, 0 low-power mode, taken with load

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
     - 1.0 V, 0.2 V and 0.6 V, each through 100 Ohm or less
   * - Load on out
     - 10 pF

Operation
---------

The code selects tap t(64 - code) of the string, so that the output, 1.2 V minus the tap,
rises with the code. The inversion is made in the wiring of the selector tree alone. The
amplifier is an inverting stage around vcm: Rin of 400 kOhm, Rf of 400 kOhm plus a
16 kOhm unit that restores the gain lost to the string and selector resistance, and a lead
capacitor Cf matched to the summing node. In fast mode a transmission gate shorts a
6.4 kOhm trim unit at the summing end of Rf, so that the end points of both modes agree.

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

After power-up, rst_n must be held low until vdd has settled. The output reaches its code
within about 6 us of the end of a 10 us supply ramp at every corner (startup bench). A
change of mode with the code held moves the output by less than 0.5 LSB (mode bench).

Layout
------

strumdac_amp is drawn by layout/strumdac_amp.tcl (``make layout``) from the kit's device
generators. The NMOS of the inverter units and the replica sit in one row in an isolated
p-well inside the deep n-well, with the input inverters and their common-mode partners
interdigitated about a common centre and dummies at the row ends and around the replica.
Every PMOS on vbp sits in one n-well 4.5 um clear of the deep n-well. The resistors are
res_high_po_0p35 bars, and the MIM capacitors (vddi, vbn, vbp, the pass gate, the Miller
capacitor) lie over the devices and resistors. The block is 251.8 um x 189.5 um
(0.048 mm2), passes the kit's DRC decks with no error and matches its schematic in LVS
(configuration signoff/strumdac_amp.toml).

.. image:: img/strumdac_amp_layout.png

CHARACTERISTICS
