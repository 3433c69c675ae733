* warmvt DC level screen: $cell at $corner
$header
.include $netlist

* supplies and bodies
$supplies

* inputs at the rails
$inputs

$instance
.end
