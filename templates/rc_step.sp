* rc_step: ideal unit step into {title}
.option reltol=1e-5

.include "{rc_path}"
.include "{load_path}"

* Every capacitor starts at 0 V through uic, so the step is exact from t = 0.
Vstep {driver} 0 dc 1

* integrators of 1 - v
{integrators}

.tran {tstep} {window} 0 {max_step} uic

{measures}

.end
