* warmvt pin capacitance: $cell at corner $corner, every input from its own source
$header
.include $netlist

* supplies and body bias
$supplies

* inputs
$inputs

* cell and load
$instance
cload $out_net 0 $load

* a three-state output held at a level in the operating point, then let go
vholdlevel holdlevel 0 dc 0
vholdgain holdgain 0 pwl(0 0 1 0)
bhold $out_net 0 i = v(holdgain) * (v($out_net) - v(holdlevel))

* a disabled output's pull, which also holds the output while its drive is measured
vpull pull 0 dc 0
rpull $out_net pull 1e15

.end
