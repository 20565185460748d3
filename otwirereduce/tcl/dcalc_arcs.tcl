# report_dcalc of one driver arc, and the arrival and slew at each of its loads, with a model applied
read_liberty {{ liberty|braced }}
read_verilog {{ verilog|braced }}
link_design {{ top }}
{% if tcl %}
source {{ tcl|braced }}
{% else %}
read_spef {{ spef|braced }}
{% endif %}
# report_dcalc prints its table values in the Liberty's time unit whatever the
# command units, and the rest in the command units, so both are made the same
set_cmd_units -time {{ time_unit }}
set_input_transition {{ slew }} [get_ports {{ port|braced }}]

report_dcalc -from [sta::find_pin {{ driver_input|braced }}] -to [sta::find_pin {{ driver|braced }}] -digits 6
# report_dcalc skips wire arcs, so each load's arrival and slew come from its pin
{% for load in loads %}
foreach edge {rise fall} {
  set pin [sta::find_pin {{ load|braced }}]
  puts "load {{ loop.index }} $edge [get_property $pin arrival_max_$edge] [get_property $pin slew_max_$edge]"
}
{% endfor %}
