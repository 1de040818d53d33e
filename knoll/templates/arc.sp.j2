* knoll arc {{ cell }} {{ arc.related }} to {{ arc.output }} ({{ arc.sense }}), {{ rows | length }} rows
{% import "bench.j2" as bench -%}
.lib "{{ models }}" {{ process }}

{{ netlist }}
.option noinit norefvalue
.temp {{ temperature }}

* supply axes and the first row
.param {% for axis, volts in supply.items() %}{{ axis }}={{ volts }} {% endfor %}
.param ramp={{ rows[0].ramp }} cl={{ rows[0].load }} t1={{ t1 }} t2={{ rows[0].t2 }} tend={{ rows[0].tend }}

* rails
{% for rail in rails -%}
V{{ rail.name }} {{ rail.name }} 0 {{ '{' }}{{ rail.value }}{{ '}' }}
{% endfor %}
* related pin rises at t1 and falls at t2
{{ bench.ramp(arc.related, "0", "{" ~ vin ~ "}") }}
{% for pin in side -%}
V{{ pin.name }} {{ pin.name }} 0 {{ '{' }}{{ pin.value }}{{ '}' }}
{% endfor %}
Xdut {{ ports | join(' ') }} {{ cell }}
Cload {{ arc.output }} 0 {cl}

* delays and transitions, each edge named after its own input ramp
{% for card in cards -%}
{{ bench.crossing(card) }}
{% endfor %}
* energy from each supplying rail over each edge's window
{% for card in energy -%}
{{ bench.energy(card.name, "V" ~ card.rail, card.rail, "0", card.start, card.stop) }}
{% endfor %}
* settled output before each edge and at the end
.meas tran settle_1 FIND v({{ arc.output }}) AT={t1-1p}
.meas tran settle_2 FIND v({{ arc.output }}) AT={t2-1p}
.meas tran settle_3 FIND v({{ arc.output }}) AT={tend-1p}

{{ bench.sweep(rows, options) }}
.end
