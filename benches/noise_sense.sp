noise_sense: impedance of each sensed bias node, to size its push

.param band=8 tail=5 vtune=0.85 frequency=300e6 nodes=1
.csparam sense_frequency={frequency}
.csparam nodes_count={nodes}

xosc tank_p tank_n noise_vco band={band} tail={tail} vtune={vtune} short=0

* The script adds one current source isense0, isense1 ... into each sensed node, with ac 0.
* The impedance is read at the time scale of one push, not at DC, because a decoupled node would
* not reach a DC-sized step within its push. A tenth of that frequency tells the slow nodes apart.
.control
let index = 0
let low = sense_frequency/10
while index < nodes_count
  alter @isense{$&index}[acmag] = 1
  ac lin 1 $&sense_frequency $&sense_frequency
  let impedance = abs(v(sense_node{$&index}))
  echo "impedance_{$&index} = $&impedance"
  destroy all
  ac lin 1 $&low $&low
  let impedance = abs(v(sense_node{$&index}))
  echo "slow_impedance_{$&index} = $&impedance"
  alter @isense{$&index}[acmag] = 0
  destroy all
  let index = index + 1
end
.endc
.end
