# The Pi and *RC of every R_NET as OpenSTA holds them, and the SDF's annotation
read_liberty {{ liberty|braced }}
read_verilog {{ verilog|braced }}
link_design {{ top }}
read_spef {{ spef|braced }}
read_sdf {{ sdf|braced }}
report_annotated_delay

{% for net in nets %}
set driver [sta::find_pin {{ net.driver|braced }}]
puts "pi {{ loop.index }} [sta::find_pi_elmore $driver rise max]"
{% set outer = loop.index %}
{% for load in net.loads %}
puts "rc {{ outer }} {{ loop.index }} [sta::find_elmore $driver [sta::find_pin {{ load|braced }}] rise max]"
{% endfor %}
{% endfor %}
