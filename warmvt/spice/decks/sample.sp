* warmvt Monte Carlo deck: $cell at corner $corner, $draw
$header
.include $netlist

* supplies and body bias
$supplies

* every input from its own source
$inputs

* cell and load
$instance
cload $out_net 0 1f

* a three-state output held at a level until the input ramp starts
vholdlevel holdlevel 0 dc 0
vholdgain holdgain 0 pwl(0 0 1 0)
bhold $out_net 0 i = v(holdgain) * (v($out_net) - v(holdlevel))

.end
