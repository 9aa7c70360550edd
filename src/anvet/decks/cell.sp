* $title
$models
.include $netlist
$params
.temp $temp

$instance
vvdd vdd 0 {vdd}
vvss vss 0 0

$sources

$loads

btemp tprobe 0 v=temper
.option $options
.end
