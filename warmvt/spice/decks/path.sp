* warmvt timed path at corner $corner
$header
$includes

* supplies and body bias
$supplies

* one chain with a rising and one with a falling input, side inputs on the rails
$chains

.end
