* Efidel pulse testbench: $cell driven by ideal ramps at $corner
$models
.include $netlist
.temp $temp
.param vdd=$vdd
vdd vdd 0 {vdd}
vss vss 0 0
$sources
xdut $ports $cell
cload $output 0 1e-15
.options method=gear reltol=1e-3 trtol=0.15
.end
