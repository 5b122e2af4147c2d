# strumdac

strumdac is a 6-bit voltage-output DAC macro for SKY130 that sets the comparator thresholds and bias voltages of a low-voltage microcontroller. It runs from 1.2 to 1.32 V over 0 to 70 C and drives 0.2 V + code x 12.5 mV into 10 pF. A string of 64 res_high_po units between vrefl (0.2 V) and vrefh (1.0 V) is tapped by a binary tree of transmission gates, and an inverting amplifier (Rin, Rf and a lead capacitor around an inverter-based Vieru-Nauta OTA) places the output at 1.2 V minus the tap. Every inverter cell of the OTA runs from an internal rail vddi of about 1.145 V and is held at its trip point (vcm) by adaptive forward body bias on its wells. The OTA and its bias network (strumdac_amp) are drawn in Magic by one script and signed off from the extracted layout. A pin selects a fast mode or a low-power mode.

```
 clk rst_n load code[5:0] fast
        |
  +-----------+  s[5:0] s_b[5:0] mode mode_b
  |   ctrl    |-----------------------------------------------+
  +-----------+                                               |
 vrefh -+   t64 +-----------+         Rin              Rf     |
        | string| selector  |--tap--/\/\/--+-- sum --/\/\/--+ |
        | 64 Ru | 126 TG    |              |    Cf (lead)   | |
 vrefl -+   t1  +-----------+              |   +--||--+     | |
                 wells vsn, vsp     inn  +-+---+---+  |     | |
                                         |  OTA    |--+-----+---- out (10 pF)
                              vcm ---inp +---------+
                                       vbn | vbp | vddi
                                         +-------+------+
                               vcm ----> |  bias loop   | <-- mode, mode_b
                                         +--------------+
```

## Results

Every figure below comes from the sign-off run made on 2026-12-24 in a clean clone with an empty HOME, as CI runs it (`.ci/run`, 1735 s or 29 minutes on 8 cores). Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.2 V, 0 C, resistors and capacitors high) and fast (ff, 1.32 V, 70 C, low). Where a row is judged in both modes, the worst mode is given.

| row | limit | typical | slow | fast | unit | netlist |
|---|---|---|---|---|---|---|
| function_typical | max 1 | 0.227 |  |  | LSB | extracted |
| function | max 1 | 0.227 | 0.34 | 0.178 | LSB | extracted |
| inl | max 1 | 0.164 | 0.171 | 0.189 | LSB | extracted |
| dnl | max 0.5 | 0.0205 | 0.0202 | 0.0404 | LSB | extracted |
| inl_yield | min 0.95 |  | 1 |  |  | extracted |
| offset | max 25 | 6.94 |  |  | mV | extracted |
| offset_sigma (stretch) | max 3 | 3.06 |  |  | mV | extracted |
| phase_margin | min 55 | 78.2 | 78 | 74.6 | deg | extracted |
| settle_fast | max 2 | 0.796 | 1.26 | 0.771 | us | extracted |
| settle_lp | max 20 | 1.67 | 2.64 | 1.09 | us | extracted |
| supply_fast | max 60 | 33.1 |  |  | uA | extracted |
| supply_lp | max 25 | 21.7 |  |  | uA | extracted |
| bias_loop_margin | min 55 | 82.6 | 79.9 | 84.1 | deg | schematic |
| startup | max 100 | 4.02 | 5.77 | 3.28 | us | extracted |
| model_inl | max 0.25 | 0.00195 | 0.00792 | 0.00256 | LSB | model, extracted |
| logic_bench | max 0 | 0 |  |  |  | RTL, gate-level |
| logic_reset | max 0 | 0 |  |  |  | RTL, gate-level |
| logic_setup_slack | min 0 | 4.46 |  |  | ns | routed |
| logic_hold_slack | min 0 | 0.267 |  |  | ns | routed |
| logic_route | max 0 | 0 |  |  |  | routed |
| selector_share | max 0.15 | 0.0439 | 0.0874 | 0.0235 | LSB | schematic |
| trip_error | max 20 | 0.0731 | 0.0746 | 0.0457 | mV | schematic |
| rail_ripple | max 1 | 0 | 0 | 0 | mV | schematic |
| junction_current | max 1 | 0.000239 | 0.000907 | 0.0179 | % | schematic |
| mode_ratio | min 1.5 | 1.58 | 1.57 | 1.59 |  | extracted |
| an_range | min 30 | 89.6 | 69.1 | 129 | mV | schematic |
| ap_range | min 30 | 170 | 323 | 59.6 | mV | schematic |
| ar_range | min 30 | 258 | 297 | 106 | mV | schematic |
| startup_state | max 1 | 0.00028 | 0.000697 | 2.61e-05 | LSB | extracted |
| forward_bias_hot | max 0.35 |  |  | 0.283 | V | schematic |
| forward_bias_cold | max 0.5 |  | 0.415 |  | V | schematic |
| mode_shift | max 0.5 | 0.297 | 0.0952 | 0.391 | LSB | extracted |
| model_linearity | max 1 | 0.164 | 0.175 | 0.189 | LSB | model, extracted |

The table is typed out by `scripts/results_table.py` from that run's values.csv. The netlist column says what each row's bench simulated: the drawn amplifier from its extracted layout (the string, selector, gain network and logic stay schematic), the schematic alone, the Verilog-A model against the transistors with the amplifier extracted, the logic's RTL and gate-level netlist in Icarus, or the routed logic in the stock flow. Every row of signoff/strumdac.toml is met, and that configuration ends SIGNOFF PASS. In the same run every planted fault was caught: cross_pair_strong (the OTA's cross-coupled pair doubled, in the netlist and the layout script) made the offset row fail, string_unit_long (one string unit typed ten times its length) made model_linearity fail, load_gate_bypassed (the load gate's enable tied high) made logic_bench fail, and pmos_in_deep_nwell (a replica PMOS moved into the deep n-well) made LVS of the drawn amplifier fail.

The drawn amplifier (signoff/strumdac_amp.toml) passes DRC with no error, matches its schematic in LVS, is extracted with capacitance only and measures 47,704 um2 (251.8 um x 189.5 um, 0.048 mm2, against the plan's 0.04 mm2). The drawn gain network (signoff/strumdac_gain.toml) passes DRC and LVS in the same way and measures 3,314 um2 (57.5 um x 57.6 um, against a budget of 6,000 um2); its capacitance at sum, Cf excluded, is at most 0.15 pF against 0.33 pF.

The drawn string (signoff/strumdac_string.toml) passes DRC with no error, matches its schematic in LVS once its shorted dummies are dropped, and measures 6,299 um2 (67.9 um x 92.8 um, against the plan's 6,000 um2). Its largest tap INL over 40 mismatch samples at the slow corner is 0.070 LSB, within the 0.1 LSB allowed for string unit mismatch.

The short benches also run at thirteen crossings of the supply, temperature and process ranges (signoff/strumdac_crossings.toml, schematic). Their results are in the datasheet. The amplifier's rows (INL, DNL, phase margin, mode change) are met at every crossing. At the skew corners sf and fs, and at ff with 1.2 V and 70 C, a well loop leaves its range, and at fs the NMOS well exceeds its forward-bias window; those rows are listed in `signoff/pending` with their figures and the three attempts recorded in doc/design_notes.rst.

The rows that are not met are listed in `signoff/pending`, which CI prints; all of them are crossing rows. The datasheet (doc/datasheet.rst) gives the pins, operating conditions, digital timing, power-up and mode change, characteristics, the model's agreement, crossings, mismatch results and curves, doc/architecture.rst the design, doc/design_review.rst the reviews, and doc/design_notes.rst the failures met on the way.

## Use

The main job, the whole macro with its logic at the typical corner (reset, then codes loaded through clk and load in both modes):

    make function

The logic's testbench and reset test in Icarus, on the RTL and the synthesised netlist, and the stock OpenROAD flow on that netlist (into build/flow, with the pin timing in build/flow/timing.txt, about 75 s on one core):

    make logic
    make flow

The tests of the measurement scripts:

    make test

Both build the Python environment (build/venv, with numpy, scipy, matplotlib and pytest) where it is missing. `make layout` draws the amplifier, the string and the gain network into build/layout and writes their LVS netlists, `make picture` renders a picture of each into doc/img, and `make mismatch` runs the offset, linearity and transfer benches over 40 mismatch samples at the three corners, which is too long for CI.

The behavioural model (model/strumdac.va) is compiled by `make model` into build/model/strumdac.osdi. Its bench, `signoff sim signoff/strumdac.toml model --corner typical`, fits the model's parameters from block runs at that corner and compares its INL with the transistors'. `make model-settling` compares the model's full-scale settling with the transistor settling bench at the three corners (build/model/settling.txt), and `make model-yield` runs the model over 1000 string-mismatch draws a mode at the slow corner (build/model/yield.txt).

CI (`.ci/run`) runs `make all`, `make test` and `make signoff`, which calls `signoff run` on every configuration in signoff/. The whole CI run took 1735 s (29 minutes) on 8 cores in a clean clone with an empty HOME.

## Tools

The project needs the machine's tools where they are installed: ngspice 45, xschem, Magic, netgen and KLayout (with its Python module in `PYTHON_EXE`, for the layout picture), Yosys (with read_slang), Icarus Verilog, OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, GNU make, Python 3 with venv, and the SKY130 kit under `PDK_ROOT`. Sign-off uses the `signoff` command, which the project does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: unit inverter, transmission gate, the three loop amplifiers |
| spice/ | hand-written subcircuits of the levels above, and the string and selector typed out by scripts/gen_string_selector.py |
| layout/ | the Magic scripts that draw strumdac_amp and strumdac_string |
| rtl/, synth/ | the control logic in SystemVerilog and its Yosys script |
| tb/ | the logic's self-checking testbench and reset test for Icarus |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the logic |
| scripts/ | netlist generators, the logic-to-SPICE mapping by pin name, the Icarus runs of the logic, the results table, the datasheet plots and the layout picture |
| benches/ | ngspice decks, one per bench; function.sp is typed out by benches/make_function_deck.py |
| measure/ | measurement scripts that turn the benches' records, the Icarus logs and the flow's reports into figures |
| model/ | the Verilog-A model of the core, its parameter fit, its bench and its decks |
| tests/ | tests of the measurement, mapping and fit scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole macro, the drawn amplifier, the crossings), the locked limits and the pending list |
| doc/ | architecture, datasheet, design review, design notes and plots |
