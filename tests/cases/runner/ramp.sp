* Ramp through a resistive divider, test input for the runner tests
* The input ramps from 0 V at 1 ns to 1 V at 3 ns and the output follows at 0.75 of it,
* so the output never reaches the 0.9 V level of t_beyond.
vin in 0 pwl(0 0 1n 0 3n 1)
rtop in out 1k
rbottom out 0 3k

.control
tran 10p 4n
meas tran t_low when v(out)=0.15 rise=1
meas tran t_high when v(out)=0.45 rise=1
meas tran t_beyond when v(out)=0.9 rise=1
echo "t_low = $&t_low"
echo "t_high = $&t_high"
echo "t_beyond = $&t_beyond"
.endc
.end
