pfdcp_osc: oscillator scans near 5.0 GHz for the detector and pump bench

* select the run: 1 tail codes {tail} down at {band}, 2 bands {band} down at {tail},
* 4 tuning-pin capacitance at {band}, {tail} and {vlock}
.param mode=1
.param band=8
.param tail=7
.param count=7
.param vlock=0.85
.param start=4n
.param tail_step=3n
.param band_step=2.5n
.param edge=50p
.param stop={start + count*(mode == 1 ? tail_step : band_step)}
.csparam mode={mode}
.csparam stop={stop}

.include $ROOT/benches/pfdcp_fixture.spice

* split the codes into bits
.param band0={band - 2*floor(band/2)} band1={floor(band/2) - 2*floor(band/4)}
.param band2={floor(band/4) - 2*floor(band/8)} band3={floor(band/8) - 2*floor(band/16)}
.param tail0={tail - 2*floor(tail/2)} tail1={floor(tail/2) - 2*floor(tail/4)} tail2={floor(tail/4) - 2*floor(tail/8)}
.param tail_scan={mode == 1}
.param band_scan={mode == 2}

* count the scanned code down, one step at a time
* Bit k starts at the top code's bit, first toggles once the code below it wraps, and then every 2^k
* steps. Outside its scan the pulse has equal levels and holds the code.
vtail0 tail0_source 0 pulse({vdd*tail0} {vdd*(tail_scan ? 1 - tail0 : tail0)} {start + (tail - floor(tail/1)*1 + 1)*tail_step}
+ {edge} {edge} {tail_step - edge} {2*tail_step})
vtail1 tail1_source 0 pulse({vdd*tail1} {vdd*(tail_scan ? 1 - tail1 : tail1)} {start + (tail - floor(tail/2)*2 + 1)*tail_step}
+ {edge} {edge} {2*tail_step - edge} {4*tail_step})
vtail2 tail2_source 0 pulse({vdd*tail2} {vdd*(tail_scan ? 1 - tail2 : tail2)} {start + (tail - floor(tail/4)*4 + 1)*tail_step}
+ {edge} {edge} {4*tail_step - edge} {8*tail_step})
vband0 band0_source 0 pulse({vdd*band0} {vdd*(band_scan ? 1 - band0 : band0)} {start + (band - floor(band/1)*1 + 1)*band_step}
+ {edge} {edge} {band_step - edge} {2*band_step})
vband1 band1_source 0 pulse({vdd*band1} {vdd*(band_scan ? 1 - band1 : band1)} {start + (band - floor(band/2)*2 + 1)*band_step}
+ {edge} {edge} {2*band_step - edge} {4*band_step})
vband2 band2_source 0 pulse({vdd*band2} {vdd*(band_scan ? 1 - band2 : band2)} {start + (band - floor(band/4)*4 + 1)*band_step}
+ {edge} {edge} {4*band_step - edge} {8*band_step})
vband3 band3_source 0 pulse({vdd*band3} {vdd*(band_scan ? 1 - band3 : band3)} {start + (band - floor(band/8)*8 + 1)*band_step}
+ {edge} {edge} {8*band_step - edge} {16*band_step})

* hold the tuning voltage, and drive C2 directly in run 4 so that vpin reads the pin alone
vtune vtune_source 0 dc {vlock} ac 1
rtune vtune_source tune_drive {mode == 4 ? 1m : 100}

* keep qdiv in power-down
* div16 hangs on qdiv's static i, so it is left out of the scans, which takes a third of the devices out.
vdiv_pd div_pd 0 {vdd}

.options klu method=trap

.control
set num_threads=1
if mode = 4
  echo "pfdcp_osc: tuning-pin capacitance"
  ac lin 1 1meg 1meg
  let pin_cap = abs(imag(i(vpin)))/(2*pi*1e6)
  let pin_cap_value = real(pin_cap)
  echo "vtune_cap_f = $&pin_cap_value"
else
  echo "pfdcp_osc: run $&mode, $&stop s"
  save v(tank_p) v(ckp)
  tran 1p $&stop 0 5p
  wrdata pfdcp_osc.txt v(tank_p) v(ckp)
end
.endc

.end
