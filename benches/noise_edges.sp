noise_edges: node noise at the switching points of the feedback path and detector

.param f0=5e9 swing=0.4 points=12 point=0
.csparam points_count={points}

* The holds, included by the script, tie every transistor node to its voltage at the selected
* crossing through 1 MH, and the sense follows the node that crosses there.

vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

* Integrate from 1 GHz. A dynamic node is set again every clock cycle, so slower noise never
* gathers on it, and frozen at its crossing it would collect that noise without limit.
* The holds here are parameter expressions with a reset at each crossing. Behavioural holds
* selected by a node, as in the bias deck, made the noise analysis of this larger deck 2.5 times slower.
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
