{{ title }}
* Every RC tree of one file stepped together from one ideal source, no driver
{{ models }}
.option reltol=1e-4
vin in 0 pwl(0 0 {{ rise|sp }} 1)
{% for tree in trees %}

* {{ tree.label }}
{% for line in tree.lines %}
{{ line }}
{% endfor %}
{% endfor %}

.control
set num_threads=1
tran {{ (stop / 1000)|sp }} {{ stop|sp }}
{% for tree in trees %}
{% for node in tree.measured %}
meas tran t_{{ node }} when v({{ node }})=0.5 rise=1
echo "t_{{ node }} = $&t_{{ node }}"
{% endfor %}
{% endfor %}
.endc
.end
