* Bias rail coupling probe on a schematic dcl_buf
.lib cornerMOSlv.lib mos_tt
.param coupling=0
vdd vdd 0 1.2
vlow vlow 0 0

* stand-in bias with the rated load of 32 slices
iref vbp 0 2u
xref vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xhalf vbn vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xreplica vbn vbn vlow 0 sg13_lv_nmos w=0.5u l=1u ng=1
cvbp vbp vdd 0.4p
cvbn vbn 0 0.3p

* dcl_buf at the sizes of its schematic, OUT high
xtail cs vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xpair_a out a_n cs vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpair_b out_n a cs vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdiode_p out out 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
xload_p out vbn vlow 0 sg13_lv_nmos w=0.5u l=1u ng=1
xdiode_n out_n out_n 0 0 sg13_lv_nmos w=0.15u l=2u ng=1
xload_n out_n vbn vlow 0 sg13_lv_nmos w=0.5u l=1u ng=1
cout out 0 5f
cout_n out_n 0 5f
va a 0 0.45
va_n a_n 0 0

* full-swing aggressor beside VBN
vaggressor aggressor 0 pulse(0 1.2 100n 50p 50p 1u 2u)
ccouple aggressor vbn {coupling}

.control
set noaskquit
foreach value 0 15.7f 25f 52.3f
  alterparam coupling=$value
  reset
  tran 0.1n 400n
  meas tran vbn_before find v(vbn) at=99n
  meas tran vbn_peak max v(vbn) from=99n to=400n
  meas tran out_before find v(out) at=99n
  meas tran out_least min v(out) from=99n to=400n
  let rise_mv = 1000 * (vbn_peak - vbn_before)
  echo "coupling = $value"
  print rise_mv out_before out_least
end
.endc
.end
