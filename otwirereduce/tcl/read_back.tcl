# The Pi and each load's value that OpenSTA holds on both edges at min and max, and each net's capacitance
read_liberty {{ liberty|braced }}
read_verilog {{ verilog|braced }}
link_design {{ top }}
{% if spef %}
read_spef {{ spef|braced }}
{% endif %}
{% if tcl %}
source {{ tcl|braced }}
{% endif %}
{% if sdf %}
read_sdf {{ sdf|braced }}
report_annotated_delay
{% endif %}
set_cmd_units -capacitance fF -time ps

{% for net in nets %}
set driver [sta::find_pin {{ net.driver|braced }}]
{% set outer = loop.index %}
foreach edge {rise fall} {
  foreach limit {max min} {
    puts "pi {{ outer }} $edge $limit [sta::find_pi_elmore $driver $edge $limit]"
{% for load in net.loads %}
    puts "rc {{ outer }} {{ loop.index }} $edge $limit [sta::find_elmore $driver [sta::find_pin {{ load|braced }}] $edge $limit]"
{% endfor %}
  }
}
{% endfor %}

foreach net [get_nets -hierarchical *] {
  report_net -digits 6 [get_full_name $net]
}
