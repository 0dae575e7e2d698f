.include pfd.spice
.include charge_pump.spice
.include pump_buffer.spice
.include loop_filter.spice
.include vco.spice
.include vco_amp.spice
.include divider.spice

.subckt pll vdd vss ref band enable ibias clk_out fb early late

xpfd ref fb enable up upb dn dnb vdd vss pfd
xpump up upb dn dnb band ibias nbias vctrl dummy track vdd vss charge_pump
xbuffer vctrl dummy dummy nbias vdd vss pump_buffer
xfilter vctrl enable vdd vss loop_filter
xvco drive sense band enable nbias clk_out tap track vdd vss vco
xvco_amp vctrl sense drive nbias vdd vss vco_amp
xdivider tap enable fb early late vdd vss divider

* wire-load estimates, plain capacitors because the kit has no wire device
cw_up up vss 8f
cw_upb upb vss 8f
cw_dn dn vss 8f
cw_dnb dnb vss 8f
cw_vctrl vctrl vss 20f       ; pump to filter and vco, about 150 um
cw_dummy dummy vss 8f
cw_nbias nbias vss 15f       ; shared by pump, buffer and vco
cw_tap tap vss 6f
cw_drive drive vss 4f         ; amplifier output to the vco mirror gates
cw_sense sense vss 4f
cw_track track vss 10f        ; vco bias to the pump's diode, about 100 um
cw_fb fb vss 12f             ; back to the pfd and out to the lock detector

.ends pll
