* The coder without its bottom-plate switches and string, for the offset benches.
* The sign is the tracking decision at R7, taken before the rest level moves, so
* the array's bottom plates sit on vss here and only its capacitance counts.
.subckt dromu_cal vin vref agnd clk rst_n ovr_en ovr_code7 ovr_code6 ovr_code5 ovr_code4
+ ovr_code3 ovr_code2 ovr_code1 ovr_code0 trim_ld trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2
+ trim_in1 trim_in0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
xclk clk ck vdd vss clock_buffer
xbias vref ntail itrim iamp vdd vss bias
xagnd agnd iamp vdd vss agnd_buffer
xsample vin agnd top trk_vin trk_agnd arm ck vdd vss sample_switch
xarray top vss vss vss vss vss vss vss vss vss vss cap_array
xcmp top agnd ck cmp decided trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half_lsb ntail itrim
+ vdd vss comparator
xctrl rst_n ck cmp ovr_en ovr_code7 ovr_code6 ovr_code5 ovr_code4 ovr_code3 ovr_code2
+ ovr_code1 ovr_code0 trim_ld trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid ready
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half_lsb trk_vin trk_agnd arm
+ sr8 sr7 sr6 sr5 sr4 sr3 sr2 sr1 sr0
+ sg8 sg7 sg6 sg5 sg4 sg3 sg2 sg1 sg0
+ st8 st7 st6 st5 st4 st3 st2 st1 st0
+ ts15 ts14 ts13 ts12 ts11 ts10 ts9 ts8 ts7 ts6 ts5 ts4 ts3 ts2 ts1 dromu_controller
.ends dromu_cal
