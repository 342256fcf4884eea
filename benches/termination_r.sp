* pulda termination alone: resistance with 1 mA through it, returned to vdd

vtop top 0 {vdd}
vsense top a 0
xdut a b 0 termination
isink b 0 1m

.control
set num_threads=1
op
let termination_ohm = (v(a) - v(b)) / 1m
echo termination_ohm = $&termination_ohm
.endc
.end
