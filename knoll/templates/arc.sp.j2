* knoll arc {{ cell }} {{ arc.related }} to {{ arc.output }} ({{ arc.sense }}), {{ rows | length }} rows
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
V{{ arc.related }} {{ arc.related }} 0 PWL(0 0 {t1} 0 {t1+ramp} {{ '{' }}{{ vin }}{{ '}' }} {t2} {{ '{' }}{{ vin }}{{ '}' }} {t2+ramp} 0)
{% for pin in side -%}
V{{ pin.name }} {{ pin.name }} 0 {{ '{' }}{{ pin.value }}{{ '}' }}
{% endfor %}
Xdut {{ ports | join(' ') }} {{ cell }}
Cload {{ arc.output }} 0 {cl}

* delays and transitions, each edge named after its own input ramp
{% for card in cards -%}
.meas tran {{ card.name }} TRIG v({{ card.trig_node }}) VAL={{ '{' }}{{ card.trig_val }}{{ '}' }} {{ card.trig_edge }}=1 TD={{ '{' }}{{ card.td }}{{ '}' }} TARG v({{ card.targ_node }}) VAL={{ '{' }}{{ card.targ_val }}{{ '}' }} {{ card.targ_edge }}=1 TD={{ '{' }}{{ card.td }}{{ '}' }}
{% endfor %}
* settled output before each edge and at the end
.meas tran settle_1 FIND v({{ arc.output }}) AT={t1-1p}
.meas tran settle_2 FIND v({{ arc.output }}) AT={t2-1p}
.meas tran settle_3 FIND v({{ arc.output }}) AT={tend-1p}

.control
{% for row in rows -%}
echo step {{ loop.index0 }}
{% for axis, volts in row.supply.items() -%}
alterparam {{ axis }}={{ volts }}
{% endfor -%}
alterparam ramp={{ row.ramp }}
alterparam cl={{ row.load }}
alterparam t2={{ row.t2 }}
alterparam tend={{ row.tend }}
reset
{% if options %}option {{ options }}
{% endif -%}
tran {{ row.tmax }} {{ row.tend }} 0 {{ row.tmax }}
echo end {{ loop.index0 }}
{% endfor -%}
quit
.endc
.end
