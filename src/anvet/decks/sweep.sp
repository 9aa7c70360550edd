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
* no operating point: it failed for sg13g2_dfrbp_2 at 25 C and 1.2256 V, and every stimulus
* settles the cell before its first reference edge
.tran $step $stop 0 $maximum_step uic
$measures
$control
.end
