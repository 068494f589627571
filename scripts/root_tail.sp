* root_tail: a saturated ramp at the root against the real root waveform, second review case 2
* 1.5 mm of met1 (1.34 kohm, 127 fF) in 20 pi sections, driven by a 1.4 kohm
* resistor from a step (the driver near the rail) and, apart, by an ideal
* ramp with the root's 10-90 % slew. Run: ngspice -b scripts/root_tail.sp
.param rseg={1340/20} cseg={127f/20} ttr=1n
.option reltol=1e-5

vdrv src 0 pwl(0 0 1p 1)
rdrv src a0 1400
vramp b0 0 pwl(0 0 {ttr} 1)

.subckt line in out
c0 in 0 {cseg/2}
r1 in n1 {rseg}
c1 n1 0 {cseg}
r2 n1 n2 {rseg}
c2 n2 0 {cseg}
r3 n2 n3 {rseg}
c3 n3 0 {cseg}
r4 n3 n4 {rseg}
c4 n4 0 {cseg}
r5 n4 n5 {rseg}
c5 n5 0 {cseg}
r6 n5 n6 {rseg}
c6 n6 0 {cseg}
r7 n6 n7 {rseg}
c7 n7 0 {cseg}
r8 n7 n8 {rseg}
c8 n8 0 {cseg}
r9 n8 n9 {rseg}
c9 n9 0 {cseg}
r10 n9 n10 {rseg}
c10 n10 0 {cseg}
r11 n10 n11 {rseg}
c11 n11 0 {cseg}
r12 n11 n12 {rseg}
c12 n12 0 {cseg}
r13 n12 n13 {rseg}
c13 n13 0 {cseg}
r14 n13 n14 {rseg}
c14 n14 0 {cseg}
r15 n14 n15 {rseg}
c15 n15 0 {cseg}
r16 n15 n16 {rseg}
c16 n16 0 {cseg}
r17 n16 n17 {rseg}
c17 n17 0 {cseg}
r18 n17 n18 {rseg}
c18 n18 0 {cseg}
r19 n18 n19 {rseg}
c19 n19 0 {cseg}
r20 n19 out {rseg}
c20 out 0 {cseg/2}
.ends

xa a0 a20 line
xb b0 b20 line

.control
set num_threads=1
tran 0.1p 5n 0 1p uic
meas tran root10 when v(a0)=0.1 cross=1
meas tran root50 when v(a0)=0.5 cross=1
meas tran root90 when v(a0)=0.9 cross=1
meas tran far50 when v(a20)=0.5 cross=1
meas tran far90 when v(a20)=0.9 cross=1
let tramp = (root90 - root10) / 0.8
let wire50 = far50 - root50
let wire90 = far90 - root90
set tramp_value = $&tramp
set wire50_value = $&wire50
set wire90_value = $&wire90
alterparam ttr = $tramp_value
reset
tran 0.1p 5n 0 1p uic
meas tran rfar50 when v(b20)=0.5 cross=1
meas tran rfar90 when v(b20)=0.9 cross=1
let ramp50 = rfar50 - 0.5 * $tramp_value
let ramp90 = rfar90 - 0.9 * $tramp_value
let err50 = 100 * (ramp50 - $wire50_value) / $wire50_value
let err90 = 100 * (ramp90 - $wire90_value) / $wire90_value
echo "ramp_transition = $tramp_value"
echo "wire_delay_50 = $wire50_value"
echo "wire_delay_90 = $wire90_value"
echo "ramp_wire_delay_50 = $&ramp50"
echo "ramp_wire_delay_90 = $&ramp90"
echo "ramp_error_50_pct = $&err50"
echo "ramp_error_90_pct = $&err90"
.endc
.end
