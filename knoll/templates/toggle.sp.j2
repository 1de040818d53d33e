* knoll toggle {{ cell }} {{ pin }} with {{ when }}, {{ rows | length }} rows
{% import "bench.j2" as bench -%}
.lib "{{ models }}" {{ process }}

{{ netlist }}
.option noinit norefvalue
.temp {{ temperature }}

* supply axes and the first row
.param {% for axis, volts in supply.items() %}{{ axis }}={{ volts }} {% endfor %}
.param ramp={{ rows[0].ramp }} t1={{ t1 }} t2={{ rows[0].t2 }} tend={{ rows[0].tend }}

* rails
{% for rail in rails -%}
V{{ rail.name }} {{ rail.name }} 0 {{ '{' }}{{ rail.value }}{{ '}' }}
{% endfor %}
* pin under test rises at t1 and falls at t2; the other inputs hold a state in which the output stays
{{ bench.ramp(pin, "0", "{" ~ vin ~ "}") }}
{% for side_pin in side -%}
V{{ side_pin.name }} {{ side_pin.name }} 0 {{ '{' }}{{ side_pin.value }}{{ '}' }}
{% endfor %}
Xdut {{ ports | join(' ') }} {{ cell }}

* energy from each supplying rail over each edge's window
{% for card in energy -%}
{{ bench.energy(card.name, "V" ~ card.rail, card.rail, "0", card.start, card.stop) }}
{% endfor %}
* output before each edge and at the end
.meas tran settle_1 FIND v({{ output }}) AT={t1-1p}
.meas tran settle_2 FIND v({{ output }}) AT={t2-1p}
.meas tran settle_3 FIND v({{ output }}) AT={tend-1p}

{{ bench.sweep(rows, options) }}
.end
