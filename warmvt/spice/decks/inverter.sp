* warmvt test inverter: $title
.include $include
.option $options
.temp $temp

* supply and input ramp
vdd vdd 0 dc $vdd
vin in 0 pwl(0 0 $ramp $vdd)

* pull-up, pull-down and load
$pullup
$pulldown
cload out 0 $cl
$initial
$save

.end
