lock detector in d_cosim with the window held open

.param band = 0
.param tref = {1/(125e6*(1+0.25*band))}
.param tfirst = 4n

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* reference, and fb just behind it
vref ref_src 0 pulse(0 {vdd} {tfirst} 80p 80p {tref/2-80p} {tref})
rref ref_src ref 200
cref ref vss 10f
vfb fb_src 0 pulse(0 {vdd} {tfirst+20p} 80p 80p {tref/2-80p} {tref})
rfb fb_src fb 200
cfb fb vss 10f
vearly early 0 {vdd}
vlate late 0 0
* enable starts high and falls, because Icarus takes no reset from an input that is low from time 0
venable enable 0 pwl(0 {vdd} 100p {vdd} 180p 0 {tfirst-tref/4} 0 {tfirst-tref/4+80p} {vdd})

* bridges switch at vdd/2 with 1 ps delays; equal thresholds leave no unknown band, which Icarus reads as an extra edge
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20e-12 t_fall=20e-12)
.model detector d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lock_detect.vvp"] delay=1e-12
abridge_in [ref fb early late enable] [ref_d fb_d early_d late_d enable_d] to_logic
adetector [ref_d fb_d early_d late_d enable_d] [lock_d] detector
abridge_out [lock_d] [lock] to_analog
rlock lock vss 1meg

.tran 5p {tfirst+30*tref}

.control
set num_threads=1
save ref lock vdd
run
let half = v(vdd)[0]/2
let high = v(vdd)[0]*0.75
* an unknown output sits at vdd/2, so lock is read above it
meas tran t_lock when v(lock)=$&high rise=1
meas tran t_first when v(ref)=$&half rise=1
meas tran t_second when v(ref)=$&half rise=2
let lock_edge = floor((t_lock - t_first)/(t_second - t_first)) + 1
echo "lock_edge = $&lock_edge"
.endc

.end
