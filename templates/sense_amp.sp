* sense_amp: {subckt} at {corner}, bitline split {split} V, en edge {transition}
.option reltol=1e-5 method=gear gmin=1e-15
.temp {temperature}

{corner_lines}
{sense_amp}

Vdd vdd 0 {vdd}
Vbl bl 0 {bl}
Vbr br 0 {br}
Xsa bl br dout en vdd 0 {subckt}
Cdout dout 0 {load}

* en stays low until t0, so the pass gates hold dint and dint_bar at the
* bitlines, then rises as a straight line of many points
Ven en 0 pwl({en})

* The measures follow the lower of the two latch nodes, so a latch that
* flips the wrong way still prints its figures and the end check can name it.
* While dint stays above dint_bar (split_min > 0) this node is dint_bar.
Blow low 0 v=min(v(xsa.dint),v(xsa.dint_bar))

.tran {step} {stop} 0 {max_step}

.meas tran delay trig v(en) val={en_level} rise=1 targ v(low) val={delay_level} fall=1
.meas tran slew trig v(low) val={upper} fall=1 targ v(low) val={lower} fall=1
.meas tran split_min min par('v(xsa.dint)-v(xsa.dint_bar)')
.meas tran dint_end find v(xsa.dint) at={end_check}
.meas tran dint_bar_end find v(xsa.dint_bar) at={end_check}

.end
