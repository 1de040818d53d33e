# times lpflow_clkinvkapwr_4 at vpwr 1.95 v and kapwr 1.20 v twice, with a swinging to vpwr and to kapwr, to show how far the input rail moves cell_fall and cell_rise.
# run from the project root with `python tests/cases/review/kapwr_input_rail.py`, with ngspice on the path and PDK_ROOT set.
import os
import sys
import tempfile
from pathlib import Path

import jinja2

from knoll import netlist, run

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"
VPWR = 1.95
KAPWR = 1.20
SLEW = 0.1224745e-9
RAMP = SLEW / 0.6
LOAD = 0.0165730e-12
STEP = 0.5e-12
T1 = 50e-12
T2 = 2.05e-9
TEND = 4.05e-9
SWINGS = (VPWR, KAPWR)
MEASUREMENTS = ("cell_fall", "cell_rise", "settle_1", "settle_2")

# wells follow the kit's own bias, nwell at vpwr and pwell at ground
NETS = {"VPB": "VPWR", "VNB": "VGND"}

DECK = """\
* {{ cell }} at vpwr {{ vpwr }} V and kapwr {{ kapwr }} V, input swing per row
.lib "{{ models }}" tt

{{ netlist }}
.option noinit norefvalue
.temp 25

.param vpwr={{ vpwr }} kapwr={{ kapwr }} swing={{ swings[0] }}
.param ramp={{ ramp }} cl={{ load }} t1={{ t1 }} t2={{ t2 }} tend={{ tend }}

* rails
Vvpwr VPWR 0 {vpwr}
Vkapwr KAPWR 0 {kapwr}
Vvgnd VGND 0 0

* input rises at t1 and falls at t2
Va A 0 PWL(0 0 {t1} 0 {t1+ramp} {swing} {t2} {swing} {t2+ramp} 0)
Xdut {{ nets | join(' ') }} {{ cell }}
Cload Y 0 {cl}

* delays
.meas tran cell_fall TRIG v(A) VAL={0.5*swing} RISE=1 TD={t1-1p} TARG v(Y) VAL={0.5*kapwr} FALL=1 TD={t1-1p}
.meas tran cell_rise TRIG v(A) VAL={0.5*swing} FALL=1 TD={t2-1p} TARG v(Y) VAL={0.5*kapwr} RISE=1 TD={t2-1p}

* settled output before each edge
.meas tran settle_1 FIND v(Y) AT={t1-1p}
.meas tran settle_2 FIND v(Y) AT={t2-1p}

.control
{% for swing in swings -%}
echo step {{ loop.index0 }}
alterparam swing={{ swing }}
reset
option reltol=1e-4 method=gear
tran {{ step }} {{ tend }} 0 {{ step }}
echo end {{ loop.index0 }}
{% endfor -%}
quit
.endc
.end
"""


def main():
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    text, _ = netlist.from_spice(CELL)
    ports = text.split("\n", 1)[0].split()[2:]
    if sorted(ports) != ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]:
        sys.exit(f"{CELL}: unexpected ports {ports}")

    template = jinja2.Environment(undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True).from_string(DECK)
    deck = template.render(
        cell=CELL, models=models, netlist=text, vpwr=VPWR, kapwr=KAPWR, swings=SWINGS,
        ramp=f"{RAMP:.6e}", load=f"{LOAD:.6e}", t1=f"{T1:.6e}", t2=f"{T2:.6e}",
        tend=f"{TEND:.6e}", step=f"{STEP:.4e}",
        nets=[NETS.get(port, port) for port in ports])

    with tempfile.TemporaryDirectory() as folder:
        outcome = run.simulate(run.Job("kapwr_input_rail", deck, MEASUREMENTS, len(SWINGS)),
                               base=folder)
    if outcome.error:
        sys.exit(outcome.error)

    print(f"{CELL}, vpwr {VPWR:.2f} V, kapwr {KAPWR:.2f} V, slew {SLEW * 1e9:.7f} ns, "
          f"load {LOAD * 1e12:.7f} pF, Y high rail kapwr")
    print(f"{'row':>3}  {'A swing V':>9}  {'cell_fall ps':>12}  {'cell_rise ps':>12}  "
          f"{'Y before rise V':>15}  {'Y before fall V':>15}")
    for row, (swing, record) in enumerate(zip(SWINGS, outcome.records)):
        print(f"{row:>3}  {swing:>9.2f}  {record['cell_fall'] * 1e12:>12.2f}  "
              f"{record['cell_rise'] * 1e12:>12.2f}  {record['settle_1']:>15.4f}  "
              f"{record['settle_2']:>15.4f}")

    # the kapwr row is what the second inverter of a pair sees, so it is the reference
    high, low = outcome.records
    for name in ("cell_fall", "cell_rise"):
        change = high[name] - low[name]
        print(f"{name}: row 0 minus row 1 = {change * 1e12:+.2f} ps "
              f"({100 * change / low[name]:+.1f} % of row 1)")


if __name__ == "__main__":
    main()
