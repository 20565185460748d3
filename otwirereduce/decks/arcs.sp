{{ title }}
* Delay, transition, supply and input charge of each arc over a slew and load grid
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
{% for sweep in arc.sweeps %}
let i = 0
foreach slew {{ sweep.slews|map('sp')|join(' ') }}
  let full = $slew * {{ full_swing|sp }}
  alter @v{{ arc.pin }}[pulse] = [ {{ arc.v1|sp }} {{ arc.v2|sp }} {{ t_start|sp }} $&full 1p 1 2 ]
  let j = 0
  foreach load {{ sweep.loads|map('sp')|join(' ') }}
{% for pin in outputs %}
    alter cl_{{ pin }} = $load
{% endfor %}
    let tstop = {{ t_start|sp }} + 2 * full + {{ settle|sp }} + $load * {{ settle_ohms|sp }}
    let tstep = tstop / {{ steps }}
    tran $&tstep $&tstop
    meas tran tin when v(p_{{ arc.pin }})={{ arc.vin|sp }} {{ arc.in_edge }}=1
    meas tran tout when v(p_{{ arc.output }})={{ arc.vout|sp }} {{ arc.out_edge }}=last
    meas tran tlow when v(p_{{ arc.output }})={{ arc.vlow|sp }} {{ arc.out_edge }}=last
    meas tran thigh when v(p_{{ arc.output }})={{ arc.vhigh|sp }} {{ arc.out_edge }}=last
    meas tran qdd integ i(vvdd) from=0 to=$&tstop
    meas tran qin integ i(v{{ arc.pin }}) from=0 to=$&tstop
    let vend = v(p_{{ arc.output }})[length(time) - 1]
    echo "{{ arc.name }}/{{ sweep.name }}/$&i/$&j/tin = $&tin"
    echo "{{ arc.name }}/{{ sweep.name }}/$&i/$&j/tout = $&tout"
    echo "{{ arc.name }}/{{ sweep.name }}/$&i/$&j/tlow = $&tlow"
    echo "{{ arc.name }}/{{ sweep.name }}/$&i/$&j/thigh = $&thigh"
    echo "{{ arc.name }}/{{ sweep.name }}/$&i/$&j/qdd = $&qdd"
    echo "{{ arc.name }}/{{ sweep.name }}/$&i/$&j/qin = $&qin"
    echo "{{ arc.name }}/{{ sweep.name }}/$&i/$&j/vend = $&vend"
    echo "{{ arc.name }}/{{ sweep.name }}/$&i/$&j/tstop = $&tstop"
    let j = j + 1
  end
  let i = i + 1
end
{% endfor %}
{% endfor %}
.endc
.end
