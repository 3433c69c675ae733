* warmvt arc session: $cell, input $pin at corner $corner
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

.end
