{{ title }}
* Ramp behind Rth into the load, one transient per point; no kit device, so no models
.option reltol=1e-4

vr r 0 pulse({{ out_from|sp }} {{ out_from|sp }} 0 1p 1p 1 2)
rth r out 1k
cl out 0 1f

.control
set num_threads=1
{% for point in points %}
alter @vr[pulse] = [ {{ out_from|sp }} {{ out_to|sp }} {{ point.start|sp }} {{ point.dt|sp }} 1p 1 2 ]
alter rth = {{ point.rth|sp }}
alter cl = {{ point.load|sp }}
tran {{ (point.stop / steps)|sp }} {{ point.stop|sp }}
meas tran tout when v(out)={{ vout|sp }} {{ out_edge }}=1
meas tran tlow when v(out)={{ vlow|sp }} {{ out_edge }}=1
meas tran thigh when v(out)={{ vhigh|sp }} {{ out_edge }}=1
echo "P{{ point.index }}/tout = $&tout"
echo "P{{ point.index }}/tlow = $&tlow"
echo "P{{ point.index }}/thigh = $&thigh"
{% endfor %}
.endc
.end
