* supply, bias and trim code
.include "sources.spice"

* core with its converter and the wires between them
xosc vdd 0 ibias en_core trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 drn_p drn_n pearc_osc
xdtse vdd 0 ibias en_core drn_p drn_n cmp pearc_dtse
cdrn_p drn_p 0 3f $ 30 um of metal 2 to the converter
cdrn_n drn_n 0 3f $ 30 um of metal 2 to the converter
ccmp cmp 0 2f $ 20 um of metal 1 to the buffer

* enable through 1 kOhm with 50 ps edges
* The default t_off lies past the end of every run, and a deck that wants a disable sets its own after this file.
.param t_off=1
ven en_drive 0 pwl(0 0 2n 0 2.05n {vdd} {t_off} {vdd} {t_off+50p} 0)
ren en_drive en_core 1k
