# Vemora OpenSTA run: {title}
{liberty}
read_verilog {verilog}
link_design top
read_spef {spef}
puts "vemora: units"
report_units
{constraints}
set_delay_calculator {engine}

# report_checks comes first: get_property as the first timing query ends this build with a segmentation fault
{paths}

{arcs}
