* warmvt device sweep: $device, W $w um, L $l um, process $process
.include $include
.option $options

* terminals; a pfet's sources hold the negated voltages
vd d 0 dc 0
vg g 0 dc 0
vb b 0 dc 0

* device
xm d g 0 b sky130_fd_pr__$device w=$w l=$l
.save i(vd) v(g) v(b) @m.xm.msky130_fd_pr__$device[gm] @m.xm.msky130_fd_pr__$device[gds]

.end
