* supply and bias
* The model and bias benches move the bias by ibias_scale, set after this file, since the last .param wins.
.param ibias_scale=1
vsupply vdd 0 {vdd}
ibias_source vdd ibias {ibias*ibias_scale}
ribias_source vdd ibias 5meg
cibias_source vdd ibias 50f

* static trim code through 1 kOhm
* Code 12 is the best code at the typical corner. The benches that sweep the code set their own after this line, and the last .param wins.
.param code=12
vtrim4 trim4_drive 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_drive 0 {vdd*(floor(code/1)-2*floor(code/2))}
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* load shunt code through 1 kOhm
* 16 is the code that pearc_ssc holds while the mode is off. The ssc bench sets its own after this line.
.param ssc_code=16
vssc4 ssc4_drive 0 {vdd*(floor(ssc_code/16)-2*floor(ssc_code/32))}
vssc3 ssc3_drive 0 {vdd*(floor(ssc_code/8)-2*floor(ssc_code/16))}
vssc2 ssc2_drive 0 {vdd*(floor(ssc_code/4)-2*floor(ssc_code/8))}
vssc1 ssc1_drive 0 {vdd*(floor(ssc_code/2)-2*floor(ssc_code/4))}
vssc0 ssc0_drive 0 {vdd*(floor(ssc_code/1)-2*floor(ssc_code/2))}
rssc4 ssc4_drive ssc4 1k
rssc3 ssc3_drive ssc3 1k
rssc2 ssc2_drive ssc2 1k
rssc1 ssc1_drive ssc1 1k
rssc0 ssc0_drive ssc0 1k
