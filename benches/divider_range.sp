divider range, period, duty and phase of early and late, recovery from illegal states

.param band = 0
.param freq = 1.25g
.param held = 0
.param s0 = 0
.param s1 = 0
.param s2 = 0
.param s3 = 0

.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/pfd.spice

vsupply vdd_in 0 {vdd}
rsupply vdd_in vdd 1
vground vss 0 0

* bench supply for the clock chain and the load pfd, so that vsupply carries the divider alone
vbench vdd_bench 0 {vdd}

* clock with edges of a fifth of the period, low at t = 0
vclock clock_src 0 pulse(0 {vdd} {0.5/freq} {0.2/freq} {0.2/freq} {0.3/freq} {1/freq})
rclock clock_src clock_in 200
xmp_k1 clock_b clock_in vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
xmn_k1 clock_b clock_in vss vss sg13_lv_nmos w=1u l=0.13u
xmp_k2 clock clock_b vdd_bench vdd_bench sg13_lv_pmos w=4u l=0.13u
xmn_k2 clock clock_b vss vss sg13_lv_nmos w=2u l=0.13u

* enable rises at 1 ns, or is high from the start when held = 1
venable enable 0 pwl(0 {held*vdd} 1n {held*vdd} 1.05n {vdd})

xdut clock enable fb early late vdd vss divider

* fb loads the pfd, held in reset
xload vss fb vss up upb dn dnb vdd_bench vss pfd

* initial state, all low unless an illegal state is set
.ic v(xdut.q0)={s0*vdd} v(xdut.q1)={s1*vdd} v(xdut.q2)={s2*vdd} v(xdut.q3)={s3*vdd}

.control
set num_threads=1
save fb early late vdd vsupply#branch xdut.q0 xdut.q1 xdut.q2 xdut.q3

* labels start with an underscore because ngspice would read 0p2 as a number
compose frequencies values 0.2e9 0.5e9 1e9 1.25e9 2e9 3e9 3.5e9 4e9 4.5e9 5e9
set labels = ( _0p2ghz _0p5ghz _1ghz _1p25ghz _2ghz _3ghz _3p5ghz _4ghz _4p5ghz _5ghz )
compose states values 4 2 10 5 9 11 13 6
set state_labels = ( _0100 _0010 _1010 _0101 _1001 _1011 _1101 _0110 )
let count = length(frequencies)
let results = vector(count + length(states))
let steps = 40
let index = 0
let max_ok_ghz = 0
let contiguous = 1
let current_1p25ghz_ua = 0
let half = 0
let recovered = 1
let state_index = 0
let start_code = 0
let code = 0

* frequency sweep from reset
foreach label $labels
  let frequency = frequencies[index]
  let period = 1/frequency
  let start = 1e-9 + 16*period
  let stop = start + 32*period + period/2
  let step = period/steps
  alterparam freq = $&frequency
  alterparam held = 0
  reset
  tran $&step $&stop 0 $&step
  let half = v(vdd)[0]/2
  meas tran supply_current avg vsupply#branch from=$&start to=$&stop
  if frequency eq 1.25e9
    let current_1p25ghz_ua = -supply_current*1e6
  end
  linearize fb early late
  let first = floor(start/step)
  let width = 24*steps
  let last = first + width - 1
  let fb_high = v(fb) gt half
  let early_high = v(early) gt half
  let late_high = v(late) gt half
* fb must equal its copy eight clocks later and the complement of its copy four clocks later
  let window = fb_high[first,last]
  let shifted8 = fb_high[first+8*steps,last+8*steps]
  let shifted4 = fb_high[first+4*steps,last+4*steps]
  let repeat_error = mean(abs(window - shifted8))
  let inversion = mean(abs(window - shifted4))
  let duty = mean(window)
  let early_window = early_high[first,last]
  let late_window = late_high[first,last]
* early leads and late lags fb by one clock, which is one eighth of the window each
  let lead_rise = 8*mean(early_window*(1 - window))
  let lead_fall = 8*mean(window*(1 - early_window))
  let lag_rise = 8*mean(window*(1 - late_window))
  let lag_fall = 8*mean(late_window*(1 - window))
  let edges = fb_high[1,last] - fb_high[0,last-1]
  let rises = mean(edges gt 0.5)*length(edges)
  let startup = fb_high[1,first] - fb_high[0,first-1]
  let startup_rises = mean(startup gt 0.5)*length(startup)
  let rises_window = rises - startup_rises
  let ok = (repeat_error lt 0.02) and (inversion gt 0.96) and (abs(duty - 0.5) lt 0.03)
  let ok = ok and (rises_window eq 3) and (startup_rises eq 2)
  let ok = ok and (abs(lead_rise - 1) lt 0.25) and (abs(lead_fall - 1) lt 0.25)
  let ok = ok and (abs(lag_rise - 1) lt 0.25) and (abs(lag_fall - 1) lt 0.25)
  let contiguous = contiguous and ok
  if contiguous
    let max_ok_ghz = frequency/1e9
  end
  let results[index] = ok
  echo "check{$label}: $&repeat_error $&inversion $&duty $&lead_rise $&lead_fall $&lag_rise $&lag_fall $&rises_window $&startup_rises"
  let index = index + 1
end

* recovery from every illegal state, enable high from the start
foreach state $state_labels
  let code = states[state_index]
  let bit0 = floor(code/8)
  let bit1 = floor(code/4) - 2*floor(code/8)
  let bit2 = floor(code/2) - 2*floor(code/4)
  let bit3 = code - 2*floor(code/2)
  alterparam s0 = $&bit0
  alterparam s1 = $&bit1
  alterparam s2 = $&bit2
  alterparam s3 = $&bit3
  alterparam held = 1
  alterparam freq = 1.25e9
  reset
  let period = 1/1.25e9
  let start = 8*period
  let stop = start + 32*period + period/2
  let step = period/steps
  tran $&step $&stop 0 $&step
  let half = v(vdd)[0]/2
  let start_code = 8*(v(xdut.q0)[0] gt half) + 4*(v(xdut.q1)[0] gt half) + 2*(v(xdut.q2)[0] gt half) + (v(xdut.q3)[0] gt half)
  linearize fb early late
  let first = floor(start/step)
  let last = first + 24*steps - 1
  let fb_high = v(fb) gt half
  let early_high = v(early) gt half
  let late_high = v(late) gt half
  let window = fb_high[first,last]
  let shifted8 = fb_high[first+8*steps,last+8*steps]
  let shifted4 = fb_high[first+4*steps,last+4*steps]
  let repeat_error = mean(abs(window - shifted8))
  let inversion = mean(abs(window - shifted4))
  let early_window = early_high[first,last]
  let late_window = late_high[first,last]
  let lead_rise = 8*mean(early_window*(1 - window))
  let lag_fall = 8*mean(late_window*(1 - window))
  let ok = (start_code eq code) and (repeat_error lt 0.02) and (inversion gt 0.96)
  let ok = ok and (abs(lead_rise - 1) lt 0.25) and (abs(lag_fall - 1) lt 0.25)
  let recovered = recovered and ok
  let results[count + state_index] = ok
  echo "recovery{$state}: $&start_code $&repeat_error $&inversion $&lead_rise $&lag_fall"
  let state_index = state_index + 1
end

* figures
let index = 0
let state_index = 0
foreach label $labels
  let ok = results[index]
  echo "ok{$label} = $&ok"
  let index = index + 1
end
foreach state $state_labels
  let ok = results[count + state_index]
  echo "ok_from{$state} = $&ok"
  let state_index = state_index + 1
end
echo "max_ok_ghz = $&max_ok_ghz"
echo "self_correct_ok = $&recovered"
echo "current_1p25ghz_ua = $&current_1p25ghz_ua"
.endc

.end
