* $title
$models
.include $netlist
$params
.temp $temp

$instance
vvdd vdd 0 $supply
vvss vss 0 0

$sources

$loads

btemp tprobe 0 v=temper
.option $options
.tran $step $stop 0 $maximum_step
$measures
$control
.end
