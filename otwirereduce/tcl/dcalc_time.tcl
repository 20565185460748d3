# read_spef and report_dcalc to every driver pin, timed inside OpenSTA
read_liberty {{ liberty|braced }}
read_verilog {{ verilog|braced }}
link_design {{ top }}

set start [clock microseconds]
read_spef {{ spef|braced }}
{% for pin in drivers %}
report_dcalc -to [sta::find_pin {{ pin|braced }}] -digits 4
{% endfor %}
puts "elapsed_us = [expr {[clock microseconds] - $start}]"
