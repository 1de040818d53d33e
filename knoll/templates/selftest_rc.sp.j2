* knoll self-test: RC low pass, R {{ resistance }} ohm, C {{ capacitance }} F, {{ volts }} V step
{% import "bench.j2" as bench -%}
.option noinit norefvalue
.param ramp={{ ramp }} t1={{ t1 }} t2={{ t2 }} tend={{ tend }}

{{ bench.ramp("in", "0", volts) }}
R1 in out {{ resistance }}
C1 out 0 {{ capacitance }}

* 50% delay and 10 to 90% rise after the rising edge
{% for card in cards -%}
{{ bench.crossing(card) }}
{% endfor %}
* energy drawn from the source, and dissipated in R1 (its current is the source's)
{{ bench.energy("e_source", "Vin", "in", "0", "t1-1p", "t2-1p") }}
{{ bench.energy("e_resistor", "Vin", "in", "out", "t1-1p", "t2-1p") }}

{{ bench.sweep(rows, options) }}
.end
