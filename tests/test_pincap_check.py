import pytest

from knoll import cell as cell_module
from knoll import direct, family, kit, run

CELL = "sky130_fd_sc_hd__lpflow_inputiso0p_1"


def charges(monkeypatch, rise, fall):
    def fake(jobs, use_cache=True):
        records = [{"q_a_rise": rise, "q_a_fall": fall, "q_sleep_rise": -1.8e-15,
                    "q_sleep_fall": 1.8e-15} for _ in range(jobs[0].steps)]
        return [run.Outcome(jobs[0].name, records, None, "pincap.log", 1.0, meta=jobs[0].meta)]

    monkeypatch.setattr(direct.run, "run", fake)
    cell = cell_module.load(CELL)
    corner = family.corner("isolation", (1.8,))
    return direct.pin_capacitances([cell], lambda _: [corner], kit.read_header(), use_cache=False)


def test_charge_over_swing(monkeypatch):
    found = charges(monkeypatch, -1.8e-15, 0.9e-15)
    pins = found[(CELL, "tt_025C_1v80")]
    assert pins["A"]["rise"] == pytest.approx(1e-3)
    assert pins["A"]["fall"] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("rise, fall", [(1.8e-15, 0.9e-15), (-1.8e-15, -0.9e-15), (0.0, 0.9e-15),
                                        (float("nan"), 0.9e-15)])
def test_wrong_sign_fails(monkeypatch, rise, fall):
    with pytest.raises(direct.CharacterisationError, match="both must be positive"):
        charges(monkeypatch, rise, fall)
