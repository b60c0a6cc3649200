* ideal tail coil stand-in

.subckt tail_coil top bot
l1 top bot 0.5n
.ends tail_coil
