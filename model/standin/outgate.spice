* behavioural output gate stand-in

.subckt outgate i q ib qb ref gate_en bypass run pd oi oq oib oqb vddd vssd
bi oi vssd v = u(v(gate_en)-0.9)*(1-u(v(pd)-0.9))*(u(v(bypass)-0.9)*v(ref)+(1-u(v(bypass)-0.9))*v(i))
bq oq vssd v = u(v(gate_en)-0.9)*(1-u(v(pd)-0.9))*(u(v(bypass)-0.9)*v(ref)+(1-u(v(bypass)-0.9))*v(q))
bib oib vssd v = u(v(gate_en)-0.9)*(1-u(v(pd)-0.9))*(u(v(bypass)-0.9)*(1.8-v(ref))+(1-u(v(bypass)-0.9))*v(ib))
bqb oqb vssd v = u(v(gate_en)-0.9)*(1-u(v(pd)-0.9))*(u(v(bypass)-0.9)*(1.8-v(ref))+(1-u(v(bypass)-0.9))*v(qb))
.ends outgate
