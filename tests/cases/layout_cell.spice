* layout test cell

.subckt buffer a y vddd vssd
xn1 mid a vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp1 mid a vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn2 y mid stack vssd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xn3 stack a vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xp2 y mid vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
.ends buffer

.subckt pair a b y vddd vssd
xfirst a y vddd vssd buffer
xsecond b y vddd vssd buffer
.ends pair

.subckt resistive a y vddd vssd
xr a y vssd sky130_fd_pr__res_high_po w=0.35 l=5
.ends resistive

.subckt wrong_body a y vddd vssd
xn y a vssd vddd sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends wrong_body
