noise_edges: node noise at the switching points of the feedback path and detector

* The script adds the include lines: corner, cells, benches/package.spice, benches/noise_path.sp,
* the point and the holds. The holds tie every transistor node to its voltage at the
* selected crossing through 1 MH, and the sense follows the node that crosses there.

.csparam points_count={points}

vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

* Integrate from 1 GHz. A dynamic node is set again every clock cycle, so slower noise never
* gathers on it, and frozen at its crossing it would collect that noise without limit.
.control
let index = 0
while index < points_count
  alterparam point = $&index
  reset
  noise v(sense) vinput dec 3 1e9 1e12
  print onoise_total
  setplot const
  let index = index + 1
end
.endc
.end
