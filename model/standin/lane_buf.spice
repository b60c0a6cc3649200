* behavioural lane buffer stand-in

.subckt lane_buf in out vddd vssd
bout drive vssd v = v(vddd,vssd)*u(v(in)-0.9)
rout drive out 200
.ends lane_buf
