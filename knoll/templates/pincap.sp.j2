* knoll pincap {{ cell }}, {{ rows | length }} rows
{% import "bench.j2" as bench -%}
.lib "{{ models }}" {{ process }}

{{ netlist }}
.option noinit norefvalue
.temp {{ temperature }}

* supply axes, input levels and the first row
.param {% for axis, volts in supply.items() %}{{ axis }}={{ volts }} {% endfor %}
.param {% for pin in inputs %}lo_{{ pin.name }}={{ rows[0].levels[pin.name][0] }} hi_{{ pin.name }}={{ rows[0].levels[pin.name][1] }} {% endfor %}
.param ramp={{ ramp }} t1={{ t1 }} t2={{ t2 }} tend={{ tend }}

* rails
{% for rail in rails -%}
V{{ rail.name }} {{ rail.name }} 0 {{ '{' }}{{ rail.value }}{{ '}' }}
{% endfor %}
* the pin under test moves from lo to hi at t1 and back at t2, every other pin holds lo = hi
{% for pin in inputs -%}
{{ bench.ramp(pin.name, "{lo_" ~ pin.name ~ "}", "{hi_" ~ pin.name ~ "}") }}
{% endfor %}
Xdut {{ ports | join(' ') }} {{ cell }}

* charge through each pin's source while its ramp moves
* the charge of the whole edge is equal on both edges by conservation, so it would hide the Miller charge
{% for pin in inputs -%}
.meas tran q_{{ pin.name }}_rise INTEG i(V{{ pin.name }}) FROM={t1} TO={t1+ramp}
.meas tran q_{{ pin.name }}_fall INTEG i(V{{ pin.name }}) FROM={t2} TO={t2+ramp}
{% endfor %}

{{ bench.sweep(sweep, options) }}
.end
