* Bench drivers shared by the testbenches

* REFERENCE SINK
* The chip's reference draws IREF out of the pin through an NMOS mirror, so the pin's
* compliance is simulated. The 100 uA into the diode is the bench's own reference, so it
* draws nothing from the macro's supplies.
.subckt bench_iref_sink pin vss
Iref 0 diode 100u
xdiode diode diode vss vss sg13_lv_nmos w=10u l=1u ng=2
xout pin diode vss vss sg13_lv_nmos w=10u l=1u ng=2
.ends bench_iref_sink

* ENABLE DRIVE
* Sources reach kit input cells through 100 ohm, and kit cells drive the enables and the
* bias enable's complement.
.subckt bench_enable_drive bias_src core_src bias_en bias_en_n core_en vdd vss
Rbias bias_src bias_in 100
Rcore core_src core_in 100
xbias_buf bias_en bias_in vdd vss sg13g2_buf_2
xbias_inv bias_en_n bias_en vdd vss sg13g2_inv_1
xcore_buf core_en core_in vdd vss sg13g2_buf_2
.ends bench_enable_drive
