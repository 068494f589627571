* drv_load: {cell} at {corner}, input slew {slew} into {load}
.option reltol=1e-5 method=gear gmin=1e-15
.temp {temperature}

{corner_lines}
{driver}

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdrv a z vdd vss {cell}
Cload z 0 {load}

* The input rises at t0 and falls at t1. Each half lasts until t1 or stop,
* long enough for the output and the supply current to settle.
Va a 0 pwl(0 0 {t0} 0 {t0_end} {vdd} {t1} {vdd} {t1_end} 0)

.tran {step} {stop} 0 {max_step}

* Delays and slews are trig-targ differences, because a crossing time near
* the end of a long window prints with too few digits for a 1 ps edge.

* output falls after t0
.meas tran fall_delay trig v(a) val={in_rise} rise=1 targ v(z) val={fall_delay} fall=1
.meas tran fall_slew trig v(z) val={fall_upper} fall=1 targ v(z) val={fall_lower} fall=1
.meas tran fall_charge integ i(Vdd) from={t0} to={t1}
.meas tran fall_end_v find v(z) at={t1_check}
.meas tran fall_end_i find i(Vdd) at={t1_check}

* output rises after t1
.meas tran rise_delay trig v(a) val={in_fall} fall=1 targ v(z) val={rise_delay} rise=1
.meas tran rise_slew trig v(z) val={rise_lower} rise=1 targ v(z) val={rise_upper} rise=1
.meas tran rise_charge integ i(Vdd) from={t1} to={stop}
.meas tran rise_end_v find v(z) at={stop_check}
.meas tran rise_end_i find i(Vdd) at={stop_check}

.end
