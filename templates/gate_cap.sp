* Input capacitance by charge: {title}
* Gear keeps the source current free of trapezoidal ringing, so the
* current left at the end of each window can be read for the settling check.
.option reltol=1e-5 method=gear
.temp 25

{corner}

{dut}

Vpwr vpwr 0 {supply}

* Rising edge at {rise_at}, falling edge at {fall_at}, each in 50 ps, and
* a window of the same length for each to settle
Vin a 0 pwl(0 0 {rise_at} 0 {rise_end} {supply} {fall_at} {supply} {fall_end} 0)

.tran 1p {stop} 0 {max_step}

* The source current is negative while it charges the input, so q_rise < 0 < q_fall.
.meas tran q_rise integ i(Vin) from={rise_at} to={fall_at}
.meas tran q_fall integ i(Vin) from={fall_at} to={stop}
.meas tran i_rise_end find i(Vin) at={rise_check}
.meas tran i_fall_end find i(Vin) at={fall_check}

.end
