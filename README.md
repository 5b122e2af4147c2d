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

RESULTS_INTRO

MAIN_TABLE

The table is typed out by `scripts/results_table.py` from that run's values.csv; the netlist column says whether a row's bench ran the drawn amplifier from its extracted layout (the string, selector, gain network and logic stay schematic) or the schematic alone. In the same run the planted faults cross_pair_strong (the OTA's cross-coupled pair doubled, in the netlist and the layout script) made the offset row fail and pmos_in_deep_nwell (a replica PMOS moved into the deep n-well) made LVS fail, as they must.

The drawn amplifier (signoff/strumdac_amp.toml) passes DRC with no error, matches its schematic in LVS, is extracted with capacitance only and measures AMP_AREA.

The short benches also run at thirteen crossings of the supply, temperature and process ranges (signoff/strumdac_crossings.toml, schematic). Their results are in the datasheet. The amplifier's rows (INL, DNL, phase margin, mode change) are met at every crossing. At the skew corners sf and fs, and at ff with 1.2 V and 70 C, a well loop leaves its range, and at fs the NMOS well exceeds its forward-bias window; those rows are listed in `signoff/pending` with their figures and the three attempts recorded in doc/design_notes.rst.

The rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints. The datasheet (doc/datasheet.rst) gives the pins, operating conditions, crossings, mismatch results and curves, doc/architecture.rst the design, doc/design_review.rst the reviews, and doc/design_notes.rst the failures met on the way.

## Use

The main job, the whole macro with its logic at the typical corner (reset, then codes loaded through clk and load in both modes):

    make function

The tests of the measurement scripts:

    make test

Both build the Python environment (build/venv, with numpy, scipy, matplotlib and pytest) where it is missing. `make layout` draws the amplifier into build/layout and writes its LVS netlist, `make picture` renders doc/img/strumdac_amp_layout.png, and `make mismatch` runs the offset and linearity benches over 40 mismatch samples at the three corners, which is too long for CI.

CI (`.ci/run`) runs `make all`, `make test` and `make signoff`, which calls `signoff run` on every configuration in signoff/. CI_TIME

## Tools

The project needs the machine's tools where they are installed: ngspice 45, xschem, Magic, netgen and KLayout (with its Python module in `PYTHON_EXE`, for the layout picture), Yosys (with read_slang), Icarus Verilog, GNU make, Python 3 with venv, and the SKY130 kit under `PDK_ROOT`. Sign-off uses the `signoff` command, which the project does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: unit inverter, transmission gate, the three loop amplifiers |
| spice/ | hand-written subcircuits of the levels above, and the string and selector typed out by scripts/gen_string_selector.py |
| layout/ | the Magic script that draws strumdac_amp |
| rtl/, synth/ | the control logic in SystemVerilog and its Yosys script |
| scripts/ | netlist generators, the logic-to-SPICE mapping by pin name, the results table, the datasheet plots and the layout picture |
| benches/ | ngspice decks, one per bench; function.sp is typed out by benches/make_function_deck.py |
| measure/ | measurement scripts that turn the benches' records into figures |
| tests/ | tests of the measurement and mapping scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole macro, the drawn amplifier, the crossings), the locked limits and the pending list |
| doc/ | architecture, datasheet, design review, design notes and plots |
