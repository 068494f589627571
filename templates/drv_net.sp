* drv_net: {cell} at {corner} into {title}, output {edge}, input transition {transition}
.option reltol=1e-5 method=gear gmin=1e-15
.temp {temperature}

{corner_lines}
{driver}

.include "{rc_path}"
.include "{load_path}"

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdrv a {root} vdd vss {cell}

* one straight input edge of many points at t0
Va a 0 pwl({input})

.tran {step} {stop} 0 {max_step}

* Every crossing is a trig-targ difference from the input's threshold
* crossing, which keeps seven digits of the delay itself.
{measures}

.end
