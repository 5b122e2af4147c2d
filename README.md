# strumdac

strumdac is a 6-bit voltage-output DAC macro for SKY130 that sets the comparator thresholds and bias voltages of a low-voltage microcontroller. It runs from 1.2 to 1.32 V over 0 to 70 C and drives 0.2 V + code x 12.5 mV into 10 pF. A string of 64 res_high_po units between vrefl (0.2 V) and vrefh (1.0 V) is tapped by a binary tree of transmission gates, and an inverting amplifier (Rin, Rf and a lead capacitor around an inverter-based Vieru-Nauta OTA) places the output at 1.2 V minus the tap. Every inverter cell of the OTA runs from an internal rail vddi of about 1.145 V and is held at its trip point (vcm) by adaptive forward body bias on its wells. A pin selects a fast mode or a low-power mode. A 6-bit two's-complement trim per mode, each held in a register of its own, cancels the amplifier's offset: the low-power code moves the non-inverting input inp of the always-on input units along a short resistor string around vcm, and the fast code moves inpf, the input of the fast-only units, along a second string, so that a mode change switches no trim voltage. en powers the whole macro down, reference paths included. Every analog block (the amplifier with its bias network, the string, the selector, the gain network and the two trims) is drawn in Magic by a short script of its own, and the macro is signed off from their extracted layouts.

```
 clk rst_n load code[5:0] fast en trim[5:0]
        |
  +-----------+  s[5:0] s_b[5:0] root_p root_p_b mode mode_b on on_b tr, tr_b, trf, trf_b
  |   ctrl    |-----------------------------------------------+
  +-----------+                                               |
 vrefh -+   t64 +-----------+         Rin              Rf     |
        | string| selector  |--tap--/\/\/--+-- sum --/\/\/--+ |
        | 64 Ru | 126 TG    |              |    Cf (lead)   | |
 vrefl -+   t1  +-----------+              |   +--||--+     | |
                 wells vsn, vsp     inn  +-+---+---+  |     | |
                                         |  OTA    |--+-----+---- out (10 pF)
              +------+  vtrim            |         |
      vcm --- | trim |---/\/\/-------inp +         |
              +------+ 400 kOhm   2 pF  |         |
              +------+  vtrimf           |         |
      vcm --- | trim |---/\/\/------inpf +---------+
              | fast | 360 kOhm  (2 pF joins inp and inpf)
                                       vbn | vbp | vddi
                                         +-------+------+
                               vcm ----> |  bias loop   | <-- mode, mode_b
                                         +--------------+
```

## Results

Every figure below comes from the sign-off run made on 2026-12-25 of commit d4b1adf in a clean clone with an empty HOME, as CI runs it (`.ci/run` on 8 cores: 75.1 minutes wall and 514.5 CPU-minutes, user plus system, under `/usr/bin/time -v`). An earlier clean-clone run of that release, before the flow and power-down benches' fixes, failed those two benches; the rows compared between the two runs (mode, trimmed glitch, offset, trim and the string switch's share) read the same. The clean-clone CI run of commit 128808a on 2026-12-26, which adds the move of the trim and trim glitch benches onto shared helpers, the function bench's longer time-out and changes to documents and plots, passed and typed out every row below to the same printed digits except pd_wells at the slow corner (3.64e-05 V). Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.2 V, 0 C, resistors and capacitors high) and fast (ff, 1.32 V, 70 C, low). Each bench drives the reference pins that it uses through 100 Ohm, the source for which the gain network is set, so with a stiffer source zero_error and gain_error fail. Where a row is judged in both modes, the worst mode is given.

| row | limit | typical | slow | fast | unit | netlist |
|---|---|---|---|---|---|---|
| function_typical | max 1 | 0.188 |  |  | LSB | extracted |
| function | max 1 | 0.188 | 0.244 | 0.187 | LSB | extracted |
| inl | max 1 | 0.169 | 0.182 | 0.182 | LSB | extracted |
| dnl | max 0.5 | 0.0191 | 0.023 | 0.0339 | LSB | extracted |
| inl_yield | min 0.95 |  | 1 |  |  | extracted |
| offset | max 25 | 8.05 |  |  | mV | extracted |
| offset_sigma (stretch) | max 3 | 3.02 |  |  | mV | extracted |
| phase_margin | min 55 | 74.7 | 75.7 | 70.4 | deg | extracted |
| settle_fast | max 2 | 0.764 | 1.37 | 0.507 | us | extracted |
| settle_lp | max 20 | 1.33 | 1.68 | 1.03 | us | extracted |
| supply_fast | max 60 | 34.4 |  |  | uA | extracted |
| supply_lp | max 25 | 22.1 |  |  | uA | extracted |
| bias_loop_margin | min 55 | 82.4 | 79.5 | 84.1 | deg | amplifier schematic, gain network extracted |
| startup | max 100 | 7.27 | 10.1 | 5.06 | us | extracted |
| model_inl | max 0.25 | 0.032 | 0.0563 | 0.0223 | LSB | model, extracted |
| logic_bench | max 0 | 0 |  |  |  | RTL, gate-level |
| logic_reset | max 0 | 0 |  |  |  | RTL, gate-level |
| logic_setup_slack | min 0 | 0.546 |  |  | ns | routed |
| logic_hold_slack | min 0 | 0.247 |  |  | ns | routed |
| logic_route | max 0 | 0 |  |  |  | routed |
| selector_share | max 0.15 | 0.0448 | 0.0893 | 0.024 | LSB | extracted |
| trip_error | max 20 | 0.0731 | 0.0746 | 0.0461 | mV | amplifier schematic, gain network extracted |
| rail_ripple | max 1 | 0 | 0 | 0 | mV | amplifier schematic, gain network extracted |
| junction_current | max 1 | 0.000241 | 0.000915 | 0.0178 | % | amplifier schematic, gain network extracted |
| zero_error | max 0.25 | 0.125 | 0.129 | 0.108 | LSB | extracted |
| gain_error | max 0.5 | 0.227 | 0.412 | 0.329 | % | extracted |
| mode_ratio | min 1.5 | 1.57 | 1.54 | 1.58 |  | extracted |
| an_range | min 30 | 89.6 | 69.2 | 128 | mV | amplifier schematic, gain network extracted |
| ap_range | min 30 | 174 | 326 | 64.8 | mV | amplifier schematic, gain network extracted |
| ar_range | min 30 | 258 | 296 | 106 | mV | amplifier schematic, gain network extracted |
| startup_state | max 1 | 0.000119 | 0.0306 | 0.000362 | LSB | extracted |
| forward_bias_hot | max 0.35 |  |  | 0.283 | V | amplifier schematic, gain network extracted |
| forward_bias_cold | max 0.5 |  | 0.415 |  | V | amplifier schematic, gain network extracted |
| mode_shift | max 0.5 | 0.0943 | 0.237 | 0.158 | LSB | extracted |
| mode_glitch | max 12.5 | 4.57 | 5.08 | 7.36 | mV | extracted |
| mode_glitch_trimmed | max 12.5 | 5.28 |  |  | mV | extracted |
| mode_glitch_trimmed_corners | max 12.5 |  | 9.18 | 7.26 | mV | extracted |
| mode_shift_trimmed | max 0.5 | 0.202 |  |  | LSB | extracted |
| supply_step | max 12.5 | 5.81 | 8.2 | 7.16 | mV | extracted |
| model_linearity | max 1 | 0.194 | 0.224 | 0.198 | LSB | model, extracted |
| pd_current_typical | max 100 | 3.39 |  |  | nA | extracted |
| pd_current_fast | max 1000 |  |  | 332 | nA | extracted |
| pd_reference_current | max 10 | 0.23 | 0.327 | 2.03 | nA | extracted |
| pd_out | max 10 | 0.00191 | 0.000583 | 0.0326 | mV | extracted |
| pd_wells | max 0.1 | -6.91e-09 | 3.66e-05 | -2.7e-09 | V | extracted |
| wake_fast | max 10 | 4.47 | 7.3 | 2.17 | us | extracted |
| wake_lp | max 25 | 5.11 | 8.11 | 2.76 | us | extracted |
| pd_switch_share | max 0.5 | 0.0524 | 0.0897 | 0.0362 | % | extracted |
| trim_residual | max 1 | 0.367 |  |  | mV | extracted |
| trim_drift | max 2 | 0.435 |  |  | mV | extracted |
| trim_step | 0.5 to 0.95 | 0.661 to 0.691 | 0.658 to 0.709 | 0.667 to 0.685 | mV | extracted |
| trim_range | min 15 | 20.4 | 20.5 | 20.7 | mV | extracted |
| trim_current | max 1 | 0.585 | 0.532 | 0.67 | uA | extracted |

The table is typed out by `scripts/results_table.py` from that run's values.csv. The netlist column says what each row's bench simulated: extracted where the bench runs the drawn blocks from their extracted layouts (amplifier, string, selector, gain network and trim, each with capacitance only, all but the gain network from the netlists that their layout scripts extract, every finger a device of its own and the selector's fingers joined into nf devices; the logic is its mapped netlist), amplifier schematic where the bias and loop benches take the OTA and bias network apart from their schematics with the gain network extracted, the Verilog-A model against the transistors, the logic's RTL and gate-level netlist in Icarus, or the routed logic in the stock flow. Every row of signoff/strumdac.toml is met, and that configuration ends SIGNOFF PASS. In the same run every planted fault was caught: cross_pair_strong (the OTA's cross-coupled pair doubled, in the netlist and the layout script) made the offset row fail, string_unit_long (one string unit typed ten times its length) made model_linearity fail, load_gate_bypassed (the load gate's enable tied high), en_reset_high (en's register reset to 1) and trim_register_by_held_mode (the trim written into the register of the mode already held) made logic_bench fail, divider_switch_shorted (the selector's well divider drawn closed over its power-down switch) made pd_current_typical fail, and pmos_in_deep_nwell (a replica PMOS moved into the deep n-well), string_dummy_open (a string dummy left unshorted) and pmos_well_on_deep_nwell (the selector's PMOS well drawn onto the deep n-well ring) made LVS of their blocks fail.

Each drawn block has a configuration of its own of kind analog, and each ends SIGNOFF PASS with no DRC error, an LVS match, a capacitance-only extraction and one row that the extraction can move:

| block | configuration | size | area, against its budget | row |
|---|---|---|---|---|
| strumdac_amp | signoff/strumdac_amp.toml | 245.1 x 202.1 um | 49,526 um2, against the row's 50,000 um2 | out within 25 mV of vcm on the extracted layout, 0.22 mV at most |
| strumdac_string | signoff/strumdac_string.toml | 90.3 x 92.7 um | 8,404 um2, against 6,000 um2 | tap INL over 40 samples at the slow corner, 0.075 LSB at most against 0.1 LSB |
| strumdac_selector | signoff/strumdac_selector.toml | 194.5 x 145.9 um | 28,391 um2, against 35,000 um2 | selector_share 0.089 LSB at most against 0.15 LSB |
| strumdac_gain | signoff/strumdac_gain.toml | 60.1 x 58.3 um | 3,506 um2, against 6,000 um2 | capacitance at sum, Cf excluded, 0.15 pF at most against 0.33 pF |
| strumdac_trim, strumdac_trim_fast | signoff/strumdac_trim.toml | 71.2 x 195.2 um and 72.6 x 199.3 um | 13,904 and 14,557 um2, against a first estimate of 5,000 um2 each | vtrim within 0.1 mV 0.75 us at most after a code step, against 1 us; vtrimf 1.53 us at most, against 2 us |

The areas are those that each configuration's report gives (the layout scripts print their own bounding boxes, which differ by a few um2). The string is 40 % over its area budget, since its strips alone take about 5,990 um2 and its power-down switch, now 168 standard-vt fingers of 20 um, about 2,100 um2; each trim is nearly three times its first estimate (doc/design_notes.rst). The blocks and the logic's 3,600 um2 together take about 0.122 mm2, over the macro's 0.12 mm2 target, by the second trim block and the selector's wider PMOS fingers. The selector is simulated from the netlist that its layout script extracts with Magic, with the fingers of each device joined into one device of the summed width with nf fingers, because 1,536 separate fingers made ngspice about 15 times slower (datasheet, Layout).

The short benches also run at thirteen crossings of the supply, temperature and process ranges (signoff/strumdac_crossings.toml), with every drawn block simulated from its extraction, and the powerdown bench at the five 70 C crossings. Their results are in the datasheet. The amplifier's rows (INL, DNL, phase margin, mode shift and mode glitch) and the power-down rows are met at every crossing, the glitch at 7.87 mV at most (sf, 0 C, code 63). At the skew corners sf and fs, and at ff with 1.2 V and 70 C, a well loop leaves its range, and at fs the NMOS well exceeds its forward-bias window; those rows are listed in `signoff/pending` with their figures and the three attempts recorded in doc/design_notes.rst.

The rows that are not met are listed in `signoff/pending`, which CI prints; all of them are crossing rows. The datasheet (doc/datasheet.rst) gives the pins, operating conditions, digital timing, power-up and mode change, power-down, the offset trim and its procedure, characteristics, the model's agreement, crossings, mismatch results and curves, doc/architecture.rst the design, doc/design_review.rst the reviews, and doc/design_notes.rst the failures met on the way.

### CI time

CI runs the seven configurations side by side, each under GNU time, and prints this table at its end (`scripts/cpu_table.py`), here from the clean-clone run of commit 128808a. The last line of each configuration is measured (user plus system CPU time of `signoff run` and everything it started). A bench's figure is the sum of its run folders' spans, one thread a run; runs that waited for a core while the configurations ran side by side make it larger than the bench's CPU time, so the bench figures add up to more than the measured totals.

| configuration | bench or fault | runs | CPU-minutes |
|---|---|---|---|
| strumdac | bias | 6 | 0.4 |
| strumdac | bias_loop | 6 | 7.0 |
| strumdac | flow | 1 | 1.4 |
| strumdac | function | 3 | 74.6 |
| strumdac | linearity | 86 | 352.4 |
| strumdac | logic | 1 | 0.0 |
| strumdac | mode | 9 | 7.0 |
| strumdac | model | 6 | 22.8 |
| strumdac | offset | 80 | 3.8 |
| strumdac | powerdown | 9 | 16.8 |
| strumdac | selector | 3 | 0.7 |
| strumdac | settling | 6 | 9.3 |
| strumdac | stability | 6 | 2.1 |
| strumdac | startup | 6 | 31.4 |
| strumdac | supply | 2 | 8.4 |
| strumdac | supply_step | 12 | 8.8 |
| strumdac | transfer | 6 | 3.5 |
| strumdac | trim | 92 | 15.8 |
| strumdac | trim_glitch | 56 | 148.5 |
| strumdac | wake | 6 | 8.3 |
| strumdac | fault cross_pair_strong | 81 | 34.3 |
| strumdac | fault divider_switch_shorted | 4 | 12.4 |
| strumdac | fault en_reset_high | 1 | 0.1 |
| strumdac | fault load_gate_bypassed | 1 | 0.1 |
| strumdac | fault string_unit_long | 1 | 17.3 |
| strumdac | fault trim_register_by_held_mode | 1 | 0.1 |
| strumdac_amp | amp_drawn | 3 | 0.9 |
| strumdac_amp | fault pmos_in_deep_nwell | 1 | 0.3 |
| strumdac_crossings | bias | 26 | 3.8 |
| strumdac_crossings | bias_loop | 26 | 58.9 |
| strumdac_crossings | linearity | 26 | 120.2 |
| strumdac_crossings | mode | 39 | 65.0 |
| strumdac_crossings | powerdown | 5 | 18.5 |
| strumdac_crossings | stability | 26 | 23.8 |
| strumdac_gain | gain_sum | 6 | 0.1 |
| strumdac_selector | selector | 3 | 0.9 |
| strumdac_selector | fault pmos_well_on_deep_nwell | 1 | 1.2 |
| strumdac_string | string | 40 | 2.4 |
| strumdac_string | fault string_dummy_open | 1 | 0.2 |
| strumdac_trim | trim_settle | 3 | 2.0 |
| strumdac | whole configuration, measured | | 609.9 (108.8 wall) |
| strumdac_amp | whole configuration, measured | | 1.1 (1.0 wall) |
| strumdac_crossings | whole configuration, measured | | 146.4 (38.6 wall) |
| strumdac_gain | whole configuration, measured | | 0.2 (0.3 wall) |
| strumdac_selector | whole configuration, measured | | 2.1 (2.0 wall) |
| strumdac_string | whole configuration, measured | | 1.2 (0.7 wall) |
| strumdac_trim | whole configuration, measured | | 1.6 (0.8 wall) |

## Use

The main job, the whole macro with its logic at the typical corner (reset, then codes loaded through clk and load in both modes):

    make function

The logic's testbench and reset test in Icarus, on the RTL and the synthesised netlist, and the stock OpenROAD flow on that netlist (into build/flow, with the pin timing in build/flow/timing.txt, about 75 s on one core):

    make logic
    make flow

The tests of the measurement scripts:

    make test

Both build the Python environment (build/venv, with numpy, scipy, matplotlib and pytest) where it is missing. `make layout` draws the amplifier, the string, the selector, the gain network and the two offset trims into build/layout and writes their LVS netlists, `make picture` renders a picture of each into doc/img, and `make mismatch` runs the offset, linearity and transfer benches over 40 mismatch samples at the three corners, which is too long for CI. `make trim-sweep` runs the trim bench over two more seeds of 40 samples at the three corners (build/trim).

The behavioural model (model/strumdac.va) is compiled by `make model` into build/model/strumdac.osdi. Its bench, `signoff sim signoff/strumdac.toml model --corner typical`, fits the model's parameters from block runs at that corner and compares its INL with the transistors'. `make model-settling` compares the model's full-scale settling with the transistor settling bench at the three corners (build/model/settling.txt), and `make model-yield` runs the model over 1000 string-mismatch draws a mode at the slow corner (build/model/yield.txt).

CI (`.ci/run`) runs `make all`, `make test` and `make signoff`, which calls `signoff run` on every configuration in signoff/ side by side. The whole CI run of commit 128808a took 110.1 minutes wall on 8 cores and 763.8 CPU-minutes (`/usr/bin/time -v bash .ci/run` in a clean clone with an empty HOME), far over the budget of 30 minutes and 200 CPU-minutes and close to the hard limit of 120 minutes. The two runs of commit d4b1adf took 75.1 minutes and 514.5 CPU-minutes, and 65.6 minutes and 454.7 CPU-minutes. The same benches took up to half as long again on the later day (linearity 352.4 CPU-minutes against 230.8), and a run of commit 7c102ee that day (93.2 minutes, 636 CPU-minutes) failed because the function bench overran its 20-minute time-out at every corner (design notes, Function bench time-out under a full CI load). In the passing run the three function runs took 23.9 to 26.5 minutes against the 30 minutes now allowed. Most of the growth since the trim release is the trim glitch bench (56 samples of two to three CPU-minutes each on the extracted blocks, of which some 18 s goes to setting up the logic's kit cells with their mismatch; see the table) and the crossings configuration, which now simulates every drawn block from its extraction.

## Tools

The project needs the machine's tools where they are installed: ngspice 45, xschem, Magic, netgen and KLayout (with its Python module in `PYTHON_EXE`, for the layout picture), Yosys (with read_slang), Icarus Verilog, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, GNU make, Python 3 with venv, and the SKY130 kit under `PDK_ROOT`. Sign-off uses the `signoff` command, which the project does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: unit inverter, transmission gate, the three loop amplifiers |
| spice/ | hand-written subcircuits of the levels above, and the string and selector typed out by scripts/gen_string_selector.py |
| layout/ | the Magic scripts that draw strumdac_amp, strumdac_string, strumdac_selector, strumdac_gain, strumdac_trim and (with strumdac_trim's script) strumdac_trim_fast |
| rtl/, synth/ | the control logic in SystemVerilog and its Yosys script |
| tb/ | the logic's self-checking testbench and reset test for Icarus |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the logic |
| scripts/ | netlist generators, the logic-to-SPICE mapping by pin name, the Icarus runs of the logic, the results table, the datasheet plots and the layout picture |
| benches/ | ngspice decks, one per bench; function.sp is typed out by benches/make_function_deck.py |
| measure/ | measurement scripts that turn the benches' records, the Icarus logs and the flow's reports into figures |
| model/ | the Verilog-A model of the core, its parameter fit, its bench and its decks |
| tests/ | tests of the measurement, mapping and fit scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole macro, each drawn block, the crossings), the locked limits and the pending list |
| doc/ | architecture, datasheet, design review, design notes and plots |
