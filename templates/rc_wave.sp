* rc_wave: rebuilt root waveform of {title} into its RC netlist
.option reltol=1e-5

.include "{rc_path}"
.include "{load_path}"

* The root follows the measured crossings and, past the last, the
* exponential through the last two, as a PWL and an EXP source in series.
Vwave {driver} tail pwl({points})
Vtail tail 0 exp(0 {tail_share} {tail_start} {tail_time} {tail_end} {tail_time})

.tran {step} {stop} 0 {max_step} uic

* node crossings from the rebuilt input's time origin
{measures}

.end
