* warmvt output capacitance: $cell at corner $corner, driver off
$header
.include $netlist

* supplies and body bias
$supplies

* inputs held with the driver off
$sides

* output driven from outside
vout $out_net 0 pwl(0 0 1n 0 2n $vdd) ac 1

* cell
$instance

.end
