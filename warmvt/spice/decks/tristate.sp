* warmvt three-state session: $cell, input $pin at corner $corner
$header
.include $netlist

* supplies and body bias
$supplies

* driven input and side inputs
vin $pin_net 0 pwl(0 0 1n 0 2n $vdd) ac 1
$sides

* cell and load
$instance
cload $out_net 0 1f

* output held at a level before the edge, then let go
vholdlevel holdlevel 0 dc 0
vholdgain holdgain 0 pwl(0 0 1 0)
bhold $out_net 0 i = v(holdgain) * (v($out_net) - v(holdlevel))

* pull towards the rail opposite the driven level
vpull pull 0 dc 0
rpull $out_net pull 1e15

.end
