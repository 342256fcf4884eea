* pulda back-termination alone: resistance with 10 mA through it, returned to vdd

vtop top 0 {vdd}
vsense top a 0
xdut a b 0 back_termination
isink b 0 10m

.control
set num_threads=1
op
let back_termination_ohm = (v(a) - v(b)) / 10m
echo back_termination_ohm = $&back_termination_ohm
.endc
.end
