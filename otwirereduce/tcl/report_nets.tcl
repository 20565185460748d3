# Capacitance of every net as OpenSTA reads the parasitics
read_liberty {{ liberty|braced }}
read_verilog {{ verilog|braced }}
link_design {{ top }}
{% if keep_coupling %}
# Without this, OpenSTA 3.1.0 drops coupling capacitors at pins inside
# hierarchical instances, because their net is the inner one
read_spef -keep_capacitive_coupling {{ spef|braced }}
{% else %}
read_spef {{ spef|braced }}
{% endif %}
{% if sdf %}
read_sdf {{ sdf|braced }}
{% endif %}
set_cmd_units -capacitance fF -time ps

foreach net [get_nets -hierarchical *] {
  report_net -digits 6 [get_full_name $net]
}
{% if sdf %}
report_annotated_delay
{% endif %}
