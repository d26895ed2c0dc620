.subckt pearc vdd vss ibias en test_en trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 clk_out clk_test
xosc vdd vss ibias en_core trim4 trim3 trim2 trim1 trim0 ssc4 ssc3 ssc2 ssc1 ssc0 drn_p drn_n pearc_osc
xdtse vdd vss ibias en_core drn_p drn_n cmp pearc_dtse
xbuffer vdd vss cmp en test_en clk_out clk_test en_core pearc_buffer

* wire loads between blocks
cdrn_p drn_p vss 3f $ 30 um of metal 2 to the converter
cdrn_n drn_n vss 3f $ 30 um of metal 2 to the converter
ccmp cmp vss 2f $ 20 um of metal 1 to the buffer
cen_core en_core vss 8f $ 80 um of metal 2 across the macro
cibias ibias vss 4f $ 40 um of metal 2 along the bias line
.ends
