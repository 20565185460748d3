{{ title }}
* Pin charge through a resistor to the far rail, and leakage from a long transient, to set beside the Liberty figures
.lib "{{ model_library }}" {{ section }}
.include "{{ cell_netlists }}"
.temp {{ temp|sp }}
* Same leakage resolution as the logic deck
.option reltol=1e-4 abstol=1e-15 gmin=1e-15

vvdd vdd 0 {{ vdd|sp }}
{% for pin in inputs %}
v{{ pin }} s_{{ pin }} 0 pulse(0 0 0 1p 1p 1 2)
r{{ pin }} s_{{ pin }} p_{{ pin }} {{ drive_ohms|sp }}
{% endfor %}
x1 {{ nodes|join(' ') }} {{ cell }}
{% for pin in outputs %}
cl_{{ pin }} p_{{ pin }} 0 {{ load|sp }}
{% endfor %}

.control
set num_threads=1
{% for step in charges %}

* {{ step.name }}
{% for pin, level in step.side %}
alter @v{{ pin }}[pulse] = [ {{ (level * vdd)|sp }} {{ (level * vdd)|sp }} 0 1p 1p 1 2 ]
{% endfor %}
alter @v{{ step.pin }}[pulse] = [ {{ step.v1|sp }} {{ step.v2|sp }} {{ t_start|sp }} 1p 1p 1 2 ]
tran {{ tstep|sp }} {{ tstop|sp }}
meas tran q integ i(v{{ step.pin }}) from=0 to={{ tstop|sp }}
echo "{{ step.name }} = $&q"
{% endfor %}
{% for state in leakage %}

* {{ state.name }}
{% for pin, level in state.levels %}
alter @v{{ pin }}[pulse] = [ {{ (level * vdd)|sp }} {{ (level * vdd)|sp }} 0 1p 1p 1 2 ]
{% endfor %}
tran {{ hold_step|sp }} {{ hold|sp }}
meas tran iavg avg i(vvdd) from={{ (hold / 2)|sp }} to={{ hold|sp }}
echo "{{ state.name }} = $&iavg"
{% endfor %}
.endc
.end
