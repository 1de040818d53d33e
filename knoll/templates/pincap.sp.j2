* knoll pincap {{ cell }}, {{ rows | length }} rows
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
V{{ pin.name }} {{ pin.name }} 0 PWL(0 {lo_{{ pin.name }}} {t1} {lo_{{ pin.name }}} {t1+ramp} {hi_{{ pin.name }}} {t2} {hi_{{ pin.name }}} {t2+ramp} {lo_{{ pin.name }}})
{% endfor %}
Xdut {{ ports | join(' ') }} {{ cell }}

* charge delivered on the rising edge and returned on the falling edge
{% for pin in inputs -%}
.meas tran q_{{ pin.name }}_rise INTEG i(V{{ pin.name }}) FROM={t1-1p} TO={t2-1p}
.meas tran q_{{ pin.name }}_fall INTEG i(V{{ pin.name }}) FROM={t2-1p} TO={tend}
{% endfor %}

.control
{% for row in rows -%}
echo step {{ loop.index0 }}
{% for axis, volts in row.supply.items() -%}
alterparam {{ axis }}={{ volts }}
{% endfor -%}
{% for pin in inputs -%}
alterparam lo_{{ pin.name }}={{ row.levels[pin.name][0] }}
alterparam hi_{{ pin.name }}={{ row.levels[pin.name][1] }}
{% endfor -%}
reset
{% if options %}option {{ options }}
{% endif -%}
tran {{ tmax }} {{ tend }} 0 {{ tmax }}
echo end {{ loop.index0 }}
{% endfor -%}
quit
.endc
.end
