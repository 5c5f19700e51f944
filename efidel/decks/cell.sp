* Efidel testbench: $cell at $corner
$models
.include $netlist
.temp $temp
.param vdd=$vdd
vdd vdd 0 {vdd}
vss vss 0 0
vdd_drive vdd_drive 0 {vdd}
v_train train 0 pwl(0 0 1 0)
$sources
$drivers
xdut $ports $cell
cload $output 0 1e-15
.options method=gear reltol=1e-3 trtol=0.15
.end
