* $title
$models
.include $netlist
.include $wire
.param vdd=$vdd
.temp $temp

$instances
vvdd vdd 0 {vdd}
vvss vss 0 0

$sources

btemp tprobe 0 v=temper
.option $options
.end
