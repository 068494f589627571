* Input capacitance by charge: {title}
* Gear keeps the source current free of trapezoidal ringing, so the
* current left at the end of each window can be read for the settling check.
.option reltol=1e-5 method=gear
.temp 25

{corner}

{dut}

Vpwr vpwr 0 {supply}

* Rising edge at 1 ns, falling edge at 3 ns, 2 ns for each to settle
Vin a 0 pwl(0 0 1n 0 1.05n {supply} 3n {supply} 3.05n 0)

.tran 1p 5n 0 1p

* The source current is negative while it charges the input, so q_rise < 0 < q_fall.
.meas tran q_rise integ i(Vin) from=1n to=3n
.meas tran q_fall integ i(Vin) from=3n to=5n
.meas tran i_rise_end find i(Vin) at=2.95n
.meas tran i_fall_end find i(Vin) at=4.95n

.end
