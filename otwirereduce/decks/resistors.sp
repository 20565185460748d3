{{ title }}
* The kit's resistor models alone, at the fit's widths and temperatures
{{ models }}
.option reltol=1e-4
{% for probe in probes %}
vr{{ probe.index }} pr{{ probe.index }} 0 1
rr{{ probe.index }} pr{{ probe.index }} 0 {{ probe.model }} w={{ probe.width|sp }} l={{ probe.length|sp }}
{% endfor %}

.control
set num_threads=1
set numdgt=12
{% for temp in temps %}

option temp={{ temp.value|sp }}
op
{% for probe in probes %}
let t{{ temp.index }}_r{{ probe.index }} = -1 / i(vr{{ probe.index }})
print t{{ temp.index }}_r{{ probe.index }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
