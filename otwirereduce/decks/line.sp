{{ title }}
* The driver cell into each net, one transient per input slew and edge from a settled operating point
{{ models }}
.include "{{ cell_netlists }}"
{% for path in includes %}
.include "{{ path }}"
{% endfor %}
.option reltol=1e-4

vvdd vdd 0 {{ vdd|sp }}
vin in 0 pulse(0 0 {{ t_start|sp }} 1p 1p 1 2)
{% for net in nets %}

* {{ net.label }}
xd_{{ net.name }} {{ net.driver_nodes|join(' ') }} {{ driver }}
{% for line in net.lines %}
{{ line }}
{% endfor %}
{% endfor %}
{% if probes %}

* The kit's resistor model alone, for the resistance check
{% for probe in probes %}
vr{{ probe.index }} pr{{ probe.index }} 0 1
rr{{ probe.index }} pr{{ probe.index }} 0 {{ probe.model }} w={{ probe.width|sp }} l={{ probe.length|sp }}
{% endfor %}
{% endif %}

.control
set num_threads=1
option temp={{ temp|sp }}
{% for slew in slews %}
{% for edge in edges %}

* {{ (slew.value * 1e12)|sp }} ps, input {{ edge.name }}
alter @vin[pulse] = [ {{ edge.v1|sp }} {{ edge.v2|sp }} {{ t_start|sp }} {{ slew.full|sp }} {{ slew.full|sp }} 1 2 ]
tran {{ slew.step|sp }} {{ slew.stop|sp }}
meas tran tin when v(in)={{ edge.vin|sp }} {{ edge.name }}=1
echo "S{{ slew.index }}/{{ edge.name }}/tin = $&tin"
{% for net in nets %}
{# a failed meas keeps the value of an earlier one of the same name, so every name is new #}
meas tran tfar{{ loop.index }} when v(far_{{ net.name }})={{ edge.vout|sp }} cross=1
let vstart{{ loop.index }} = v(far_{{ net.name }})[0]
echo "S{{ slew.index }}/{{ edge.name }}/{{ net.name }}/t = $&tfar{{ loop.index }}"
echo "S{{ slew.index }}/{{ edge.name }}/{{ net.name }}/v0 = $&vstart{{ loop.index }}"
{% endfor %}
destroy all
{% endfor %}
{% endfor %}
{% if probes %}
set numdgt=12
{% for temp in probe_temps %}

option temp={{ temp.value|sp }}
op
{% for probe in probes %}
let t{{ temp.index }}_r{{ probe.index }} = -1 / i(vr{{ probe.index }})
print t{{ temp.index }}_r{{ probe.index }}
{% endfor %}
destroy all
{% endfor %}
{% endif %}
.endc
.end
