{{ title }}
* Static states of one cell: output levels, supply current and output resistance per input vector
.lib "{{ model_library }}" {{ section }}
.include "{{ cell_netlists }}"
.temp {{ temp|sp }}
* Leakage is a few pA, so gmin and abstol sit well below it
.option reltol=1e-4 abstol=1e-15 gmin=1e-15

vvdd vdd 0 {{ vdd|sp }}
{% for pin in inputs %}
v{{ pin }} p_{{ pin }} 0 dc 0
{% endfor %}
x1 {{ nodes|join(' ') }} {{ cell }}
{% for pin in outputs %}
i{{ pin }} p_{{ pin }} 0 dc 0
{% endfor %}

.control
set num_threads=1
{% for vector in states %}
{% for pin, level in vector.levels %}
alter v{{ pin }} dc = {{ (level * vdd)|sp }}
{% endfor %}
op
let idd = -i(vvdd)
{% for pin in outputs %}
echo "s{{ vector.number }}/{{ pin }} = $&p_{{ pin }}"
{% endfor %}
echo "s{{ vector.number }}/idd = $&idd"
{% for pin in outputs %}
alter i{{ pin }} dc = {{ probe|sp }}
op
echo "s{{ vector.number }}/{{ pin }}/pulled = $&p_{{ pin }}"
alter i{{ pin }} dc = {{ (-probe)|sp }}
op
echo "s{{ vector.number }}/{{ pin }}/pushed = $&p_{{ pin }}"
alter i{{ pin }} dc = 0
{% endfor %}
{% endfor %}
.endc
.end
