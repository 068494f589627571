* drv_leak: supply current of {cell} at {corner} with {pin} held low and high{side}
* The default gmin of 1e-12 S across every junction would outweigh the
* off transistor, so gmin is taken down to 1e-15 S here and in drv_load.sp.
.option reltol=1e-6 abstol=1e-15 gmin=1e-15
.temp {temperature}

{corner_lines}
{driver}

Vdd vdd 0 {vdd}
Vss vss 0 0
{instance}
Va a 0 0

.dc Va 0 {vdd} {vdd}

.meas dc leak_low find i(Vdd) at=0
.meas dc leak_high find i(Vdd) at={vdd}
.meas dc out_low find v(z) at=0
.meas dc out_high find v(z) at={vdd}

.end
