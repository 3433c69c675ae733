* warmvt probe: $cell at corner $corner
$header
.include $netlist

* supplies and body bias
$supplies

* input and output forcing
vin $pin_net 0 dc 0 ac 1
$sides
vout $out_net 0 dc 0

* cell
$instance

.end
