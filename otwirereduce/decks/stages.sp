{{ title }}
* A step at the pin of one reduced net, and the 50% time of every load port
.include "{{ subckts }}"
vin in 0 pwl(0 0 {{ rise|sp }} 1)
x1 in {{ ports|join(' ') }} {{ name }}

.control
set num_threads=1
tran {{ (rise / 2)|sp }} {{ stop|sp }} 0 {{ (rise / 2)|sp }}
{% for port in ports %}
meas tran t_{{ port }} when v({{ port }})=0.5 rise=1
echo "t_{{ port }} = $&t_{{ port }}"
{% endfor %}
.endc
.end
