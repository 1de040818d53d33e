{% macro ramp(node, low, high) -%}
V{{ node }} {{ node }} 0 PWL(0 {{ low }} {t1} {{ low }} {t1+ramp} {{ high }} {t2} {{ high }} {t2+ramp} {{ low }})
{%- endmacro %}

{% macro crossing(card) -%}
.meas tran {{ card.name }} TRIG v({{ card.trig_node }}) VAL={{ '{' }}{{ card.trig_val }}{{ '}' }} {{ card.trig_edge }}=1
{%- if card.td %} TD={{ '{' }}{{ card.td }}{{ '}' }}{% endif %} TARG v({{ card.targ_node }}) VAL={{ '{' }}{{ card.targ_val }}{{ '}' }} {{ card.targ_edge }}=1
{%- if card.td %} TD={{ '{' }}{{ card.td }}{{ '}' }}{% endif %}
{%- endmacro %}

{# power that the current of source delivers across node to back, integrated over the window, and its value at the window's start #}
{% macro energy(name, source, node, back, start, stop) -%}
.meas tran {{ name }} INTEG par('(v({{ node }})-v({{ back }}))*(-i({{ source }}))') FROM={{ '{' }}{{ start }}{{ '}' }} TO={{ '{' }}{{ stop }}{{ '}' }}
.meas tran {{ name }}_quiet FIND par('(v({{ node }})-v({{ back }}))*(-i({{ source }}))') AT={{ '{' }}{{ start }}{{ '}' }}
{%- endmacro %}

{% macro sweep(rows, options) -%}
.control
{% for row in rows -%}
echo step {{ loop.index0 }}
{% for name, value in row.params -%}
alterparam {{ name }}={{ value }}
{% endfor -%}
reset
{% if options %}option {{ options }}
{% endif -%}
tran {{ row.tmax }} {{ row.tend }} 0 {{ row.tmax }}
rusage trantime
echo end {{ loop.index0 }}
{% endfor -%}
quit
.endc
{%- endmacro %}
