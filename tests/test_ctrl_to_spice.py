import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from ctrl_to_spice import KIT_LIBERTY, KIT_SPICE, convert, kit_output_pins, kit_pin_orders  # noqa: E402

CASES = Path(__file__).parent / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


def test_idle_tie_output_gets_a_net_of_its_own():
    text = convert(load("ctrl_tie.json"), kit_pin_orders(KIT_SPICE), "ctrl_tie.json")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    # kit order VGND VNB VPB VPWR HI LO
    assert lines["xconb_1_0"][1:] == ["vss", "vss", "vdd", "vdd", "s0", "xconb_1_0_lo", "sky130_fd_sc_hd__conb_1"]
    # kit order A VGND VNB VPB VPWR X
    assert lines["xmode_drive"][1:] == ["fast", "vss", "vss", "vdd", "vdd", "mode", "sky130_fd_sc_hd__buf_2"]


def test_power_down_driver_is_mapped_by_pin_name():
    text = convert(load("ctrl_tie.json"), kit_pin_orders(KIT_SPICE), "ctrl_tie.json")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    # kit order A VGND VNB VPB VPWR X
    assert lines["xpower_drive"][1:] == ["en", "vss", "vss", "vdd", "vdd", "on", "sky130_fd_sc_hd__buf_4"]


def test_subcircuit_ports_take_enable_and_trim():
    text = convert(load("ctrl_tie.json"), kit_pin_orders(KIT_SPICE), "ctrl_tie.json")
    ports = next(line for line in text.splitlines() if line.startswith(".subckt")).split()[2:]
    assert ports[10:17] == ["en", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]
    assert ports[29:33] == ["mode", "mode_b", "on", "on_b"]
    assert ports[33:] == ([f"tr{k}" for k in range(6)] + [f"tr_b{k}" for k in range(6)]
                          + [f"trf{k}" for k in range(6)] + [f"trf_b{k}" for k in range(6)]
                          + ["root_p", "root_p_b", "vdd", "vss"])


@pytest.mark.parametrize("port", ["en", "trim", "on_b", "tr_b", "trf", "trf_b"])
def test_netlist_without_a_new_port_fails(port):
    design = load("ctrl_tie.json")
    del design["modules"]["strumdac_ctrl"]["ports"][port]
    with pytest.raises(ValueError, match="ports missing"):
        convert(design, kit_pin_orders(KIT_SPICE), "ctrl_tie.json")


def test_tie_output_left_out_of_the_netlist_gets_a_net_of_its_own():
    text = convert(load("ctrl_tie_bare.json"), kit_pin_orders(KIT_SPICE), "ctrl_tie_bare.json",
                   kit_output_pins(KIT_LIBERTY))
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    assert lines["xconb_1_0"][1:] == ["vss", "vss", "vdd", "vdd", "s0", "xconb_1_0_lo", "sky130_fd_sc_hd__conb_1"]


def test_tie_output_left_out_fails_without_directions():
    with pytest.raises(ValueError, match="pin LO"):
        convert(load("ctrl_tie_bare.json"), kit_pin_orders(KIT_SPICE), "ctrl_tie_bare.json")


def test_kit_outputs_are_outputs_only():
    outputs = kit_output_pins(KIT_LIBERTY)
    assert outputs["sky130_fd_sc_hd__conb_1"] == {"HI", "LO"}
    assert outputs["sky130_fd_sc_hd__dlclkp_1"] == {"GCLK"}


def test_open_input_still_fails():
    with pytest.raises(ValueError, match="pin A"):
        convert(load("ctrl_open_input.json"), kit_pin_orders(KIT_SPICE), "ctrl_open_input.json")


def test_missing_kit_netlist_fails():
    with pytest.raises(FileNotFoundError):
        kit_pin_orders(Path("no_such_kit.spice"))
