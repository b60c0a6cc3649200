package_check: supply impedance at the die through the package

.param extra_a=20p
.param extra_d=40p

.include $ROOT/benches/package.spice

* feed each rail through the package
xpackage_a supply_a die_a package
xpackage_d supply_d die_d package
vsupply_a supply_a 0 {vdd}
vsupply_d supply_d 0 {vdd}

* load each rail with the decoupling block and the rest of the die
* The other blocks' junctions and mirror capacitors on each rail are estimated at extra_a and extra_d.
xdecap die_a 0 die_d 0 decap
cextra_a die_a 0 {extra_a}
cextra_d die_d 0 {extra_d}

* inject 1 A so that the die voltage reads as impedance
iprobe_a 0 die_a dc 0 ac 1
iprobe_d 0 die_d dc 0 ac 1

* drive the vdda side of a second copy alone, to read its capacitance
vdrive drive 0 dc {vdd} ac 1
vidle idle 0 {vdd}
xdecap_alone drive 0 idle 0 decap

.control
set num_threads=1

echo "package_check: AC sweep"
ac dec 400 10meg 20g

* read the decoupling's capacitance at 10 MHz
let drive_imag = imag(i(vdrive))
meas ac drive_at find drive_imag at=10meg
let decap_vdda_pf = abs(drive_at)/(2*pi*10e6)*1e12
echo "decap_vdda_pf = $&decap_vdda_pf"

* find every parallel resonance between 100 MHz and 10 GHz
* Q is taken from the phase slope where the phase falls through zero, Q = -(f/2) dphi/df, which
* holds for a damped resonance whose half-power points do not exist.
foreach rail a d
  let phase = cph(v(die_$rail))
  let slope = real(deriv(phase))
  let freq = real(frequency)
  let worst = 0
  let where = 0
  let count = 0
  let k = 1
  let last = length(freq) - 1
  while k < last
    if freq[k] >= 100e6 & freq[k] <= 10e9 & phase[k-1] > 0 & phase[k] <= 0
      let q = -freq[k]*slope[k]/2
      let count = count + 1
      if q > worst
        let worst = q
        let where = freq[k]/1e6
      end
    end
    let k = k + 1
  end
  let count_$rail = count
  let q_$rail = worst
  let f_$rail = where
  let magnitude = mag(v(die_$rail))
  meas ac peak_$rail max magnitude from=100meg to=10g
end

* print the figures only where a resonance was found
if count_a > 0 & count_d > 0
  echo "package_q_vdda = $&q_a"
  echo "package_f_vdda_mhz = $&f_a"
  echo "package_peak_vdda_ohm = $&peak_a"
  echo "package_q_vddd = $&q_d"
  echo "package_f_vddd_mhz = $&f_d"
  echo "package_peak_vddd_ohm = $&peak_d"
else
  echo "error: no resonance between 100 MHz and 10 GHz on a rail"
end
.endc

.end
