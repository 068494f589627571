* drv_load: {cell} at {corner}, input slew {slew} into {load}
.option reltol=1e-5 method=gear gmin=1e-15
.temp {temperature}

{corner_lines}
{driver}

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdrv a z vdd vss {cell}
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

* output falls after t0
.meas tran fall_delay trig v(a) val={in_rise} rise=1 targ v(z) val={fall_delay} fall=1
.meas tran fall_slew trig v(z) val={fall_upper} fall=1 targ v(z) val={fall_lower} fall=1
.meas tran fall_t10 trig v(a) val={in_rise} rise=1 targ v(z) val={fall_10} fall=1
.meas tran fall_t50 trig v(a) val={in_rise} rise=1 targ v(z) val={fall_50} fall=1
.meas tran fall_t90 trig v(a) val={in_rise} rise=1 targ v(z) val={fall_90} fall=1
.meas tran charge_t0 find v(charge) at={t0}
.meas tran charge_t1 find v(charge) at={t1}
.meas tran fall_end_v find v(z) at={t1_check}
.meas tran fall_end_i find i(Vdd) at={t1_check}

* output rises after t1
.meas tran rise_delay trig v(a) val={in_fall} fall=1 targ v(z) val={rise_delay} rise=1
.meas tran rise_slew trig v(z) val={rise_lower} rise=1 targ v(z) val={rise_upper} rise=1
.meas tran rise_t10 trig v(a) val={in_fall} fall=1 targ v(z) val={rise_10} rise=1
.meas tran rise_t50 trig v(a) val={in_fall} fall=1 targ v(z) val={rise_50} rise=1
.meas tran rise_t90 trig v(a) val={in_fall} fall=1 targ v(z) val={rise_90} rise=1
.meas tran charge_stop find v(charge) at={stop_check}
.meas tran rise_end_v find v(z) at={stop_check}
.meas tran rise_end_i find i(Vdd) at={stop_check}

.end
