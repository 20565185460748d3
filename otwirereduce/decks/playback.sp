{{ title }}
* Driver cells into reduced nets and their references, each receiver a capacitance or a kit cell
{{ models }}
.include "{{ cell_netlists }}"
{% for path in includes %}
.include "{{ path }}"
{% endfor %}
.option reltol=1e-4

vvdd vdd 0 {{ vdd|sp }}
vin in 0 pulse(0 0 {{ t_start|sp }} 1p 1p 1 2)
{% for circuit in circuits %}

* {{ circuit.label }}
{% if circuit.follows %}
* the pin follows {{ circuit.follows }}, whose driver sees the same Pi
ef_{{ circuit.name }} {{ circuit.pin }} 0 {{ circuit.follows }} 0 1
{% else %}
xd_{{ circuit.name }} {{ circuit.driver_nodes|join(' ') }} {{ circuit.driver }}
{% endif %}
{% for line in circuit.lines %}
{{ line }}
{% endfor %}
{% for receiver in circuit.receivers %}
xr_{{ circuit.name }}_{{ loop.index }} {{ receiver.nodes|join(' ') }} {{ receiver.cell }}
{% endfor %}
{% for capacitor in circuit.capacitors %}
{{ capacitor.name }} {{ capacitor.node }} 0 {{ capacitor.value|sp }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
option temp={{ temp|sp }}
{% for run in runs %}

* {{ run.label }}
alter @vin[pulse] = [ {{ run.v1|sp }} {{ run.v2|sp }} {{ t_start|sp }} {{ run.full|sp }} {{ run.full|sp }} 1 2 ]
tran {{ run.step|sp }} {{ run.stop|sp }}
meas tran tin when v(in)={{ run.vin|sp }} {{ run.edge }}=1
echo "{{ run.key }}/tin = $&tin"
{% for probe in run.probes %}
{# a failed meas keeps the value of an earlier one of the same name, so every name is new #}
meas tran mid{{ loop.index }} when v({{ probe.node }})={{ probe.mid|sp }} {{ probe.edge }}=1
meas tran low{{ loop.index }} when v({{ probe.node }})={{ probe.low|sp }} {{ probe.edge }}=1
meas tran high{{ loop.index }} when v({{ probe.node }})={{ probe.high|sp }} {{ probe.edge }}=1
let first{{ loop.index }} = v({{ probe.node }})[0]
let last{{ loop.index }} = v({{ probe.node }})[length(v({{ probe.node }})) - 1]
echo "{{ probe.key }}/mid = $&mid{{ loop.index }}"
echo "{{ probe.key }}/low = $&low{{ loop.index }}"
echo "{{ probe.key }}/high = $&high{{ loop.index }}"
echo "{{ probe.key }}/first = $&first{{ loop.index }}"
echo "{{ probe.key }}/last = $&last{{ loop.index }}"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
