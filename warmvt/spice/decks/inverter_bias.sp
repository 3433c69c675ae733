* warmvt pull-down at one bias point: $title
.option $options
.temp $temp

* terminals, source at ground
vd d 0 dc $vds
vg g 0 dc $vgs
vb b 0 dc $vbs

* pull-down
$pulldown

.end
