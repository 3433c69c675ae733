* warmvt device mismatch: $model, W $w um, L $l um, $count instances, process $process, seed $seed
.include $include
.option $options

* terminals; a pfet's sources hold the negated voltages
vd d 0 dc $vds
vg g 0 dc 0
vb b 0 dc $vbs

* instances, each drawing its own mismatch at the load
$instances

$saves

.end
