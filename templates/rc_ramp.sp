* rc_ramp: saturated ramp of 0 to 1 V into {title}
.option reltol=1e-5

.include "{rc_path}"
.include "{load_path}"

* Every capacitor starts at 0 V through uic. The PWL corners at 0 and tt are
* breakpoints, so both are time points.
Vramp {driver} 0 pwl(0 0 {transition} 1)

.tran {tstep} {window} 0 {max_step} uic

* delays from the input's own crossing at alpha tt
{measures}

.end
