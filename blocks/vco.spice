* vco assembly

.subckt vco tank_p tank_n tail_top tail_bot vtune band0 band1 band2 band3 tail0 tail1 tail2 pd vbank
+ ipk_ref ckp ckn amp_ok amp_high vdda vssa vddd vssd

* core, bank and tail resistor
xcore tank_p tank_n tail_top vtune vbank vdda vssa vco_core
xbank tank_p tank_n band0 band1 band2 band3 vbank vdda vssa cap_bank
xdac tail_bot tail0 tail1 tail2 vdda vssa tail_dac

* amplitude sense and clock buffers
xpeak tank_p tank_n ipk_ref pd amp_ok amp_high vdda vssa peak_det
xbuf tank_p tank_n ckp ckn pd vddd vssd vco_buf

* estimated wire loads, ideal C for routing not yet drawn
cwcorep tank_p vssa 10f $ 50 um of tank bus between core and bank
cwcoren tank_n vssa 10f $ 50 um of tank bus between core and bank
cwbufp tank_p vssa 6f $ 30 um to the buffer input
cwbufn tank_n vssa 6f $ 30 um to the buffer input
cwpeakp tank_p vssa 8f $ 40 um to the peak detector
cwpeakn tank_n vssa 8f $ 40 um to the peak detector
cwbank vbank vssa 15f $ 100 um of bank rail from the core to the bank
cwtailtop tail_top vssa 5f $ 25 um from the pair's common source to the tail coil pin
cwtailbot tail_bot vssa 5f $ 25 um from the tail coil pin to the resistor dac
.ends vco
