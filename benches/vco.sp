* vco bench: the oscillator assembly at each point of a sweep

* sweep of band, tail code and vtune, one transient a point
.param band_first=7 band_count=1 band_stride=1
.param code_first=5 code_count=1
.param vtune_first=0.85 vtune_count=1 vtune_stride=0.1
.param stop=3n
.param q=10
.param kick=3m

* run options
* drift=1 repeats every point at temp_cold and temp_hot. probe=1 writes every saved node with its
* name, for the oxide check. pin=1 reads the tuning pin's capacitance by .ac at the first point.
.param drift=0
.param probe=0
.param pin=0
.param temp_cold=-40 temp_hot=125

* the point in hand, set by the control loop
.param band={band_first} code={code_first} vtune={vtune_first}

.csparam band_first={band_first}
.csparam band_count={band_count}
.csparam band_stride={band_stride}
.csparam code_first={code_first}
.csparam code_count={code_count}
.csparam vtune_first={vtune_first}
.csparam vtune_count={vtune_count}
.csparam vtune_stride={vtune_stride}
.csparam stop={stop}
.csparam drift={drift}
.csparam probe={probe}
.csparam pin={pin}
.csparam temp_cold={temp_cold}
.csparam temp_hot={temp_hot}

.include $ROOT/blocks/vco.spice
.include $ROOT/benches/package.spice
.options method=trap

* feed the supplies through the package
vsupa vdda_pin 0 {vdd}
xpkga vdda_pin vdda package
vgnda vssa 0 0
vsupd vddd_pin 0 {vdd}
xpkgd vddd_pin vddd package
vgndd vssd 0 0
xdecap vdda vssa vddd vssd decap

* hold the bank rail until the bias block is in the bench
vbank vbank_src 0 1.2
rbank vbank_src vbank 1k
xdecb vbank vssa sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* drive vtune through a stand-in of the loop filter's C2
* The 100 Ohm source lets the start-up kick on C2 settle within the first ns. In the pin run the
* source drives C2 through 1 mOhm, so the ammeter vpin reads the pin alone.
vtune vtune_src 0 dc {vtune} ac 1
rtune vtune_src tune_drive {pin == 1 ? 1m : 100}
xc2 tune_drive vssa sky130_fd_pr__cap_mim_m3_1 w=18 l=18
vpin tune_drive vtune 0

* set band and tail codes through logic drivers
vb0 b0_src 0 {vdd*(band - 2*floor(band/2))}
rb0 b0_src b0 200
vb1 b1_src 0 {vdd*(floor(band/2) - 2*floor(band/4))}
rb1 b1_src b1 200
vb2 b2_src 0 {vdd*(floor(band/4) - 2*floor(band/8))}
rb2 b2_src b2 200
vb3 b3_src 0 {vdd*(floor(band/8) - 2*floor(band/16))}
rb3 b3_src b3 200
vt0 t0_src 0 {vdd*(code - 2*floor(code/2))}
rt0 t0_src t0 200
vt1 t1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rt1 t1_src t1 200
vt2 t2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rt2 t2_src t2 200
vpd pd_src 0 0
rpd pd_src pd 200

* place the coils
xcoil tank_p tank_n vdda tank_coil q={q}
xtailcoil tail_top tail_coil_bot tail_coil
vtail tail_coil_bot tail_bot 0

* kick the tank differentially, since .ic on a tank node would fight the coil
ikick tank_n tank_p pulse(0 {kick} 10p 20p 20p 100p 1)

* sink the peak detector reference as the bias block does
iipk ipk_ref vssa 10u

xvco tank_p tank_n tail_top tail_bot vtune b0 b1 b2 b3 t0 t1 t2 pd vbank ipk_ref ckp ckn amp_ok amp_high
+ vdda vssa vddd vssd vco

* load the buffers with qdiv's clock inputs, 13 fF each by charge per edge in the divider check deck
cckp ckp vssd 13f
cckn ckn vssd 13f

.control

* read the tuning pin at the first point
if pin = 1
  save i(vpin)
  ac lin 1 1meg 1meg
  let pin_cap = abs(imag(i(vpin)))/(2*pi*1e6)
  let pin_cap_ff = real(pin_cap)*1e15
  echo "vtune_cap_ff = $&pin_cap_ff"
else

  * run every point from its own operating point
  * A second tran in one session resumes the last state, so every later point starts with a reset.
  * The first point runs as loaded unless it needs a temperature.
  save v(tank_p) v(tank_n) i(vtail) v(tail_top)
  let heats = 1 + drift
  let index = 0
  let heat = 0
  while heat < heats
    let temp_value = temp_cold + heat*(temp_hot - temp_cold)
    let band_index = 0
    while band_index < band_count
      let band_value = band_first + band_index*band_stride
      let code_index = 0
      while code_index < code_count
        let code_value = code_first + code_index
        let vtune_index = 0
        while vtune_index < vtune_count
          let vtune_value = vtune_first + vtune_index*vtune_stride
          if index > 0 or drift = 1
            alterparam band = $&band_value
            alterparam code = $&code_value
            alterparam vtune = $&vtune_value
            reset
          end
          if drift = 1
            option temp = $&temp_value
          end
          echo "point $&index: band $&band_value, code $&code_value, vtune $&vtune_value"
          tran 4p $&stop 0 4p
          if probe = 1
            set wr_vecnames
            set wr_singlescale
            wrdata vco_{$&index}.dat all
            unset wr_vecnames
            unset wr_singlescale
          else
            wrdata vco_{$&index}.dat v(tank_p) v(tank_n) i(vtail) v(tail_top)
          end
          let index = index + 1
          let vtune_index = vtune_index + 1
        end
        let code_index = code_index + 1
      end
      let band_index = band_index + 1
    end
    let heat = heat + 1
  end
  echo "points = $&index"
end
.endc

.end
