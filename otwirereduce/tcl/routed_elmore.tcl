# Each load's Elmore delay as OpenSTA reduces the D_NETs of a SPEF, on both edges at max
read_liberty {{ liberty|braced }}
read_verilog {{ verilog|braced }}
link_design {{ top }}
# Without this, OpenSTA 3.1.0 drops coupling capacitors at pins inside
# hierarchical instances, because their net is the inner one
read_spef -keep_capacitive_coupling {{ spef|braced }}
# the delay calculator reduces each driver's network, and find_elmore reads that reduction
sta::find_delays

{% for net in nets %}
set driver [sta::find_pin {{ net.driver|braced }}]
{% set outer = loop.index %}
foreach edge {rise fall} {
{% for load in net.loads %}
  puts "elmore {{ outer }} {{ loop.index }} $edge [sta::find_elmore $driver [sta::find_pin {{ load|braced }}] $edge max]"
{% endfor %}
}
{% endfor %}
