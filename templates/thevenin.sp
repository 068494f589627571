* thevenin: saturated ramp of 0 to 1 V behind {rd} ohm into {title}
.option reltol=1e-5

* The ramp starts at time 0 in the deck and the caller adds t0, which can be
* negative. For tt > 0 the wave is pwl(0 0 tt 1). For a step it is dc 1,
* because uic starts the load uncharged while the source already sits at 1 V.
Vthevenin source 0 {wave}
Rd source pin {rd}

* load on the pin
{load}

.tran {step} {stop} 0 {max_step} uic

* pin crossings from the ramp start
.meas tran t10 when v(pin)=0.1 cross=1
.meas tran t50 when v(pin)=0.5 cross=1
.meas tran t90 when v(pin)=0.9 cross=1

.end
