{{ title }}
* One device as a driver: on-resistance, I-V sweeps and load transients, looped over temperature
{{ models }}
.option reltol=1e-4

vsup sup 0 {{ supply|sp }}
vg g 0 pulse({{ gate_from|sp }} {{ gate_from|sp }} 0 1p 1p 1 2)
xdrv out g {{ source }} {{ source }} {{ model }} w={{ w|sp }} l={{ l|sp }}
cl out 0 1f
.ic v(out)={{ out_from|sp }}

* The sweeps hold the drain through riv; it is opened for the transients so that one device serves both
riv out di 1e15
vdi di 0 dc {{ out_from|sp }}

.control
set num_threads=1
{% for block in temps %}

* {{ block.temp|sp }} C
option temp={{ block.temp|sp }}
alter riv = 1e-3
alter @vg[pulse] = [ {{ gate_to|sp }} {{ gate_to|sp }} 0 1p 1p 1 2 ]
alter vdi dc = {{ (supply / 2)|sp }}
op
let ron = {{ (supply / 2)|sp }} / abs(i(vdi))
set ron = "$&ron"
echo "T{{ block.index }}/ron = $&ron"
{% if block.iv %}
* Each sweep stops a thousandth of a step past its end, so that rounding of the step cannot drop the last point
alter vdi dc = {{ out_from|sp }}
dc vg {{ gate_from|sp }} {{ (gate_to + (gate_to - gate_from) / iv_steps / 1000)|sp }} {{ ((gate_to - gate_from) / iv_steps)|sp }}
let id = -i(vdi)
let n = length(id)
echo "T{{ block.index }}/ivg/n = $&n"
let k = 0
while k < n
  let value = id[k]
  echo "T{{ block.index }}/ivg/$&k = $&value"
  let k = k + 1
end
dc vdi {{ out_to|sp }} {{ (out_from + (out_from - out_to) / iv_steps / 1000)|sp }} {{ ((out_from - out_to) / iv_steps)|sp }} vg {{ (gate_from + (gate_to - gate_from) / gate_steps)|sp }} {{ (gate_to + (gate_to - gate_from) / gate_steps / 1000)|sp }} {{ ((gate_to - gate_from) / gate_steps)|sp }}
let id = -i(vdi)
let n = length(id)
echo "T{{ block.index }}/ivd/n = $&n"
let k = 0
while k < n
  let value = id[k]
  echo "T{{ block.index }}/ivd/$&k = $&value"
  let k = k + 1
end
{% endif %}
alter riv = 1e15
alter vdi dc = {{ out_from|sp }}

* counters live in the const plot, which every tran plot sees
setplot const
{% for group in block.groups %}
alter @vg[pulse] = [ {{ gate_from|sp }} {{ gate_to|sp }} {{ t_start|sp }} {{ group.full|sp }} 1p 1 2 ]
let j = 0
foreach load {{ group.loads|map('sp')|join(' ') }}
  alter cl = $load
  let tstop = {{ (t_start + group.full + settle)|sp }} + $load * $ron * {{ settle_factor|sp }}
  let tstep = tstop / {{ steps }}
  tran $&tstep $&tstop
  meas tran tin when v(g)={{ vin|sp }} {{ in_edge }}=1
  meas tran tout when v(out)={{ vout|sp }} {{ out_edge }}=last
  meas tran tlow when v(out)={{ vlow|sp }} {{ out_edge }}=last
  meas tran thigh when v(out)={{ vhigh|sp }} {{ out_edge }}=last
  let vend = v(out)[length(time) - 1]
  echo "T{{ block.index }}/S{{ group.index }}/$&j/tin = $&tin"
  echo "T{{ block.index }}/S{{ group.index }}/$&j/tout = $&tout"
  echo "T{{ block.index }}/S{{ group.index }}/$&j/tlow = $&tlow"
  echo "T{{ block.index }}/S{{ group.index }}/$&j/thigh = $&thigh"
  echo "T{{ block.index }}/S{{ group.index }}/$&j/vend = $&vend"
  let j = j + 1
end
{% endfor %}
{% endfor %}
.endc
.end
