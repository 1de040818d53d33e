* knoll self-test: RC low pass, R {{ resistance }} ohm, C {{ capacitance }} F, {{ volts }} V step
{% import "bench.j2" as bench -%}
.option noinit norefvalue
.param ramp={{ ramp }} t1={{ t1 }} t2={{ t2 }} tend={{ tend }}

{{ bench.ramp("in", "0", volts) }}
R1 in out {{ resistance }}
C1 out 0 {{ capacitance }}

* a standing load on a DC rail
Vrail rail 0 {{ volts }}
Rleak rail 0 {{ leak }}

* 50% delay and 10 to 90% rise after the rising edge
{% for card in cards -%}
{{ bench.crossing(card) }}
{% endfor %}
* energy drawn from the source, dissipated in R1 (its current is the source's), and from the rail
{{ bench.energy("e_source", "Vin", "in", "0", start, stop) }}
{{ bench.energy("e_resistor", "Vin", "in", "out", start, stop) }}
{{ bench.energy("e_standing", "Vrail", "rail", "0", start, stop) }}

{{ bench.sweep(rows, options) }}
.end
