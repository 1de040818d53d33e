from pathlib import Path

import pytest

from knoll import kit

CASES = Path(__file__).parent / "cases" / "kit"
SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"



# shipped library and lef

def test_kit_header():
    header = kit.read_header()
    assert header.time_unit == "1ns"
    assert header.time_scale == pytest.approx(1e-9)
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.capacitance_scale == pytest.approx(1e-12)
    assert header.slew_derate == 1.0
    assert header.driver_model == "ramp"

    thresholds = header.thresholds
    assert len(thresholds) == 8
    for edge in ("rise", "fall"):
        assert thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0

    waveform = header.driver_waveform
    assert waveform["name"] == "ramp"
    assert waveform["template"] == "driver_waveform_template"
    assert (len(waveform["index_1"]), len(waveform["index_2"])) == (8, 3)
    assert len(waveform["values"]) == 8
    assert all(len(row) == 3 for row in waveform["values"])
    assert waveform["template_group"]["variable_2"] == "normalized_voltage"


def test_kit_indices():
    slews, loads = kit.read_indices(SHIFTER)
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert loads[0] == pytest.approx(0.0005) and loads[-1] == pytest.approx(0.549, abs=1e-3)

    slews, loads = kit.read_indices(ISOLATION)
    assert len(slews) == 7
    assert loads[-1] == pytest.approx(0.1694, abs=1e-4)


def test_kit_area():
    assert kit.cell_area(SHIFTER) == pytest.approx(40.0384)
    assert kit.cell_area(ISOLATION) == pytest.approx(7.5072)


def test_kit_missing_cell():
    with pytest.raises(kit.KitError, match="no cell nokit_cell"):
        kit.read_indices("nokit_cell")
    with pytest.raises(kit.KitError, match="no MACRO nokit_cell"):
        kit.cell_area("nokit_cell")


def test_kit_missing_corner():
    with pytest.raises(kit.KitError, match="corner nokit"):
        kit.liberty_path("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.read_header()


def test_pdk_root_empty(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="PDK folder not found"):
        kit.lef_path()


# hand-written cases

def test_case_header():
    header = kit.read_header(CASES / "good.lib")
    assert header.time_scale == pytest.approx(1e-12)
    assert header.capacitance_scale == pytest.approx(1e-15)
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 85.0
    assert header.slew_derate == 0.5
    assert header.driver_model is None
    assert header.driver_waveform["values"] == [[0.0, 12.5], [0.0, 50.0]]


def test_case_indices():
    good = CASES / "good.lib"
    assert kit.read_indices("nokit_buf", good) == ([5.0, 50.0], [2.0, 20.0])
    with pytest.raises(kit.KitError, match="differ"):
        kit.read_indices("nokit_skew", good)
    with pytest.raises(kit.KitError, match="no delay table"):
        kit.read_indices("nokit_tie", good)


@pytest.mark.parametrize("name, message", [
    ("no_derate", "no slew_derate_from_library"),
    ("unbalanced", "braces are unbalanced"),
    ("broken", "header cannot be parsed"),
    ("bad_unit", "time_unit '1 fortnight'"),
    ("nokit_missing", "cannot be read"),
])
def test_case_faults(name, message):
    path = CASES / f"{name}.lib"
    with pytest.raises(kit.KitError, match=message) as caught:
        kit.read_header(path)
    assert str(path) in str(caught.value)
