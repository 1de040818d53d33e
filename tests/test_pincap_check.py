import pytest

from knoll import cell as cell_module
from knoll import decks, direct, family, kit, netlist, run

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


def test_cards_integrate_the_ramp():
    cell = cell_module.load(CELL)
    corner = family.corner("isolation", (1.8,))
    rows = decks.pincap_rows(cell, cell.inputs, [corner.supply])
    text = decks.render_pincap(cell, rows, kit.read_header(), netlist.text(cell), corner, 0.1225)
    lines = text.splitlines()
    for pin in ("A", "SLEEP"):
        drive = next(line for line in lines if line.startswith(f"V{pin} {pin} 0 PWL("))
        assert (f"{{t1}} {{lo_{pin}}} {{t1+ramp}} {{hi_{pin}}} {{t2}} {{hi_{pin}}} {{t2+ramp}} {{lo_{pin}}}"
                in drive)
    cards = [line for line in lines if line.startswith(".meas")]
    assert cards == [
        ".meas tran q_A_rise INTEG i(VA) FROM={t1} TO={t1+ramp}",
        ".meas tran q_A_fall INTEG i(VA) FROM={t2} TO={t2+ramp}",
        ".meas tran q_SLEEP_rise INTEG i(VSLEEP) FROM={t1} TO={t1+ramp}",
        ".meas tran q_SLEEP_fall INTEG i(VSLEEP) FROM={t2} TO={t2+ramp}",
    ]
