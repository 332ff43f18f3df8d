* Bias rail coupling probe on the schematic dcl_buf and dcl_bias
.lib cornerMOSlv.lib mos_tt
.temp 25
.include setting.inc
.include dcl_bias.spice
.include dcl_buf.spice

* supplies, and dcl_bias at I0 = 2 uA with the rated load
vdd vdd 0 1.2
vss vss 0 0
vlow vlow 0 0
vpd pd 0 0
idac iref 0 2u
xbias iref pd vbp vbn vlow vdd vss dcl_bias
cvbp vbp vdd {rated_vbp}
cvbn vbn vss {rated_vbn}

* gate with OUT high
xbuf a a_n out out_n vbp vbn vlow vdd vss dcl_buf
cout out 0 5f
cout_n out_n 0 5f
va a 0 0.45
va_n a_n 0 0

* full-swing aggressor beside VBN
vaggressor aggressor 0 pulse(0 1.2 100n 50p 50p 1u 2u)
ccouple aggressor vbn {coupling}

.control
tran 0.1n 400n
meas tran vbn_before find v(vbn) at=99n
meas tran vbn_peak max v(vbn) from=99n to=400n
meas tran out_before find v(out) at=99n
meas tran out_least min v(out) from=99n to=400n
let rise_mv = 1000 * (vbn_peak - vbn_before)
print rise_mv out_before out_least
.endc
.end
