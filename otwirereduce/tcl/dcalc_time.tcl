# report_dcalc to every driver pin, timed against a run that stops after linking
read_liberty {{ liberty|braced }}
read_verilog {{ verilog|braced }}
link_design {{ top }}
{% if dcalc %}
read_spef {{ spef|braced }}
{% for pin in drivers %}
report_dcalc -to [sta::find_pin {{ pin|braced }}] -digits 4
{% endfor %}
{% endif %}
