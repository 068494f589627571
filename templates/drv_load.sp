* drv_load: {cell} at {corner}, arc from {pin}{side}, input slew {slew} into {load}
.option reltol=1e-5 method=gear gmin=1e-15
.temp {temperature}

{corner_lines}
{driver}

Vdd vdd 0 {vdd}
Vss vss 0 0
{instance}
Cload z 0 {load}

* The input rises at t0 and falls at t1, each edge a straight line of many
* points. Each half lasts until t1 or stop, long enough for the output and
* the supply current to settle.
Va a 0 pwl({input})

* The supply current is integrated by the simulator into a capacitor, with
* the same steps and method as the circuit's own charges. A meas integ over
* the saved points came out 3 % low over a long window.
Fcharge 0 charge Vdd 1
Ccharge charge 0 {charge_cap}
Rcharge charge 0 1e15

.tran {step} {stop} 0 {max_step}

* Delays and slews are trig-targ differences, because a crossing time near
* the end of a long window prints with too few digits for a 1 ps edge.
* Each edge's 10, 50 and 90 % crossings of the swing, counted from the
* input's threshold crossing, feed the gate model's Thevenin fit.

* output {first_edge}s after t0
.meas tran {first_edge}_delay trig v(a) val={in_rise} rise=1 targ v(z) val={first_delay} {first_edge}=1
.meas tran {first_edge}_slew trig v(z) val={first_from} {first_edge}=1 targ v(z) val={first_to} {first_edge}=1
.meas tran {first_edge}_t10 trig v(a) val={in_rise} rise=1 targ v(z) val={first_10} {first_edge}=1
.meas tran {first_edge}_t50 trig v(a) val={in_rise} rise=1 targ v(z) val={first_50} {first_edge}=1
.meas tran {first_edge}_t90 trig v(a) val={in_rise} rise=1 targ v(z) val={first_90} {first_edge}=1
.meas tran charge_t0 find v(charge) at={t0}
.meas tran charge_t1 find v(charge) at={t1}
.meas tran {first_edge}_end_v find v(z) at={t1_check}
.meas tran {first_edge}_end_i find i(Vdd) at={t1_check}

* output {second_edge}s after t1
.meas tran {second_edge}_delay trig v(a) val={in_fall} fall=1 targ v(z) val={second_delay} {second_edge}=1
.meas tran {second_edge}_slew trig v(z) val={second_from} {second_edge}=1 targ v(z) val={second_to} {second_edge}=1
.meas tran {second_edge}_t10 trig v(a) val={in_fall} fall=1 targ v(z) val={second_10} {second_edge}=1
.meas tran {second_edge}_t50 trig v(a) val={in_fall} fall=1 targ v(z) val={second_50} {second_edge}=1
.meas tran {second_edge}_t90 trig v(a) val={in_fall} fall=1 targ v(z) val={second_90} {second_edge}=1
.meas tran charge_stop find v(charge) at={stop_check}
.meas tran {second_edge}_end_v find v(z) at={stop_check}
.meas tran {second_edge}_end_i find i(Vdd) at={stop_check}

.end
