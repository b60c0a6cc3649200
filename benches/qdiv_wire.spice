* qdiv drawn wire budget

* These capacitors are the drawn wire budget of qdiv, an estimate for the hand layout.
* They go when the extracted layout replaces the schematic. Connect the ports to qdiv's
* inner nodes by name (xqdiv.apz and so on) and to the two clocks.
.subckt qdiv_wire apz bpz anz bnz apy bpy any bny apt bpt ant bnt apu bpu anu bnu ckp ckn vssd

* Z nodes
cw_apz apz vssd 2.5f
cw_bpz bpz vssd 2.5f
cw_anz anz vssd 2.5f
cw_bnz bnz vssd 2.5f

* Y nodes
cw_apy apy vssd 2.5f
cw_bpy bpy vssd 2.5f
cw_any any vssd 2.5f
cw_bny bny vssd 2.5f

* t nodes
cw_apt apt vssd 2.5f
cw_bpt bpt vssd 2.5f
cw_ant ant vssd 2.5f
cw_bnt bnt vssd 2.5f

* u nodes
cw_apu apu vssd 3f
cw_bpu bpu vssd 3f
cw_anu anu vssd 3f
cw_bnu bnu vssd 3f

* clocks
cw_ckp ckp vssd 4f
cw_ckn ckn vssd 4f
.ends qdiv_wire
