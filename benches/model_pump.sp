* model fit: pump currents, preset and output capacitance at the lock point

.param vtune=0.85

* supplies through the package
xpackage_a vdda_pin vdda package
xpackage_d vddd_pin vddd package
vdda vdda_pin 0 {vdd}
vddd vddd_pin 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0
xdecap vdda vssa vddd vssd decap

* detector lines and controls from logic drivers
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
rup up_src up 200
rupb upb_src upb 200
rdn dn_src dn 200
rdnb dnb_src dnb 200
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vpreset preset 0 0
vhold hold 0 0
varm arm 0 0
vlate_clr late_clr 0 0
vpd pd 0 0

* pump, bias and the peak detector's mirror on the bias block
xcp up upb dn dnb vtune hold preset arm late_clr late icp0 icp1 icp_ref pd vdda vssa cp
xbias pd icp_ref ipk_ref vbank vdda vssa bias
xpeak_diode ipk_ref ipk_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbank vbank vssa 100f
cw_late late vssd 30f

* tuning pin held by the meter
vtune vtune 0 dc {vtune} ac 1

.control
* read the rails
op
let rail_value = v(vdda_pin)
let high_value = v(vtune) + 0.1
set rail = "$&rail_value"
set vtune_high = "$&high_value"
destroy all

* up and dn currents of each code
foreach code 0 1 2 3
  if $code = 0
    alter vicp0 dc = 0
    alter vicp1 dc = 0
  end
  if $code = 1
    alter vicp0 dc = $rail
    alter vicp1 dc = 0
  end
  if $code = 2
    alter vicp0 dc = 0
    alter vicp1 dc = $rail
  end
  if $code = 3
    alter vicp0 dc = $rail
    alter vicp1 dc = $rail
  end
  alter vup dc = $rail
  alter vupb dc = 0
  op
  let current = i(vtune)
  echo "up_$code = $&current"
  destroy all
  alter vup dc = 0
  alter vupb dc = $rail
  alter vdn dc = $rail
  alter vdnb dc = 0
  op
  let current = -i(vtune)
  echo "dn_$code = $&current"
  destroy all
  alter vdn dc = 0
  alter vdnb dc = $rail
end

* output capacitance with both halves off, at code 01
alter vicp0 dc = $rail
alter vicp1 dc = 0
ac lin 1 1meg 1meg
let out_cap = real(abs(imag(i(vtune)))/(2*pi*1meg))
echo "out_cap = $&out_cap"
destroy all

* preset source as a Thevenin pair
alter vpreset dc = $rail
op
let current = i(vtune)
echo "preset_i1 = $&current"
destroy all
alter vtune dc = $vtune_high
op
let current = i(vtune)
echo "preset_i2 = $&current"
.endc
.end
