{{ title }}
* Delay, transition, supply and input charge of each arc at its slew and load points
.lib "{{ model_library }}" {{ section }}
.include "{{ cell_netlists }}"
.temp {{ temp|sp }}
.option reltol=1e-4

vvdd vdd 0 {{ vdd|sp }}
{% for pin in inputs %}
v{{ pin }} p_{{ pin }} 0 pulse(0 0 0 1p 1p 1 2)
{% endfor %}
x1 {{ nodes|join(' ') }} {{ cell }}
{% for pin in outputs %}
cl_{{ pin }} p_{{ pin }} 0 1f
{% endfor %}

.control
set num_threads=1
{% for arc in arcs %}

* {{ arc.label }}
{% for pin, level in arc.side %}
alter @v{{ pin }}[pulse] = [ {{ (level * vdd)|sp }} {{ (level * vdd)|sp }} 0 1p 1p 1 2 ]
{% endfor %}
{% for point in arc.points %}

* point {{ point.name }} slew {{ point.slew|sp }} load {{ point.load|sp }}
alter @v{{ arc.pin }}[pulse] = [ {{ arc.v1|sp }} {{ arc.v2|sp }} {{ t_start|sp }} {{ point.full|sp }} 1p 1 2 ]
{% for pin in outputs %}
alter cl_{{ pin }} = {{ point.farads|sp }}
{% endfor %}
tran {{ point.tstep|sp }} {{ point.tstop|sp }}
meas tran tin when v(p_{{ arc.pin }})={{ arc.vin|sp }} {{ arc.in_edge }}=1
meas tran tout when v(p_{{ arc.output }})={{ arc.vout|sp }} {{ arc.out_edge }}=last
meas tran tlow when v(p_{{ arc.output }})={{ arc.vlow|sp }} {{ arc.out_edge }}=last
meas tran thigh when v(p_{{ arc.output }})={{ arc.vhigh|sp }} {{ arc.out_edge }}=last
meas tran qdd integ i(vvdd) from=0 to={{ point.tstop|sp }}
meas tran qin integ i(v{{ arc.pin }}) from=0 to={{ point.tstop|sp }}
let vend = v(p_{{ arc.output }})[length(time) - 1]
echo "{{ point.name }}/tin = $&tin"
echo "{{ point.name }}/tout = $&tout"
echo "{{ point.name }}/tlow = $&tlow"
echo "{{ point.name }}/thigh = $&thigh"
echo "{{ point.name }}/qdd = $&qdd"
echo "{{ point.name }}/qin = $&qin"
echo "{{ point.name }}/vend = $&vend"
echo "{{ point.name }}/tstop = {{ point.tstop|sp }}"
* free the transient's vectors
destroy all
{% endfor %}
{% endfor %}
.endc
.end
