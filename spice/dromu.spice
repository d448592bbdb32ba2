.subckt dromu vin vref agnd clk rst_n ovr_en ovr_code7 ovr_code6 ovr_code5 ovr_code4
+ ovr_code3 ovr_code2 ovr_code1 ovr_code0 trim_ld trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2
+ trim_in1 trim_in0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* CLOCK, BIAS, ANALOG GROUND
xclk clk ck vdd vss clock_buffer
xbias vref ntail itrim iamp vdd vss bias
xagnd agnd iamp vdd vss agnd_buffer

* SAMPLING AND ARRAY
xsample vin agnd top trk_vin trk_agnd arm ck vdd vss sample_switch
xarray top b0 b1 b2 b3 b4 b5 b6 b7 bb vss cap_array
xsw0 b0 vref tap sr0 sg0 st0 vdd vss dac_switch
xsw1 b1 vref tap sr1 sg1 st1 vdd vss dac_switch
xsw2 b2 vref tap sr2 sg2 st2 vdd vss dac_switch
xsw3 b3 vref tap sr3 sg3 st3 vdd vss dac_switch
xsw4 b4 vref tap sr4 sg4 st4 vdd vss dac_switch weight=2
xsw5 b5 vref tap sr5 sg5 st5 vdd vss dac_switch weight=4
xsw6 b6 vref tap sr6 sg6 st6 vdd vss dac_switch weight=8
xsw7 b7 vref tap sr7 sg7 st7 vdd vss dac_switch weight=16
xswb bb vref tap sr8 sg8 st8 vdd vss dac_switch
xstring vref tap ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15
+ vdd vss rstring

* COMPARATOR
xcmp top agnd ck cmp decided trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half_lsb ntail itrim
+ vdd vss comparator

* CONTROLLER
xctrl rst_n ck cmp ovr_en ovr_code7 ovr_code6 ovr_code5 ovr_code4 ovr_code3 ovr_code2
+ ovr_code1 ovr_code0 trim_ld trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid ready
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half_lsb trk_vin trk_agnd arm
+ sr8 sr7 sr6 sr5 sr4 sr3 sr2 sr1 sr0
+ sg8 sg7 sg6 sg5 sg4 sg3 sg2 sg1 sg0
+ st8 st7 st6 st5 st4 st3 st2 st1 st0
+ ts15 ts14 ts13 ts12 ts11 ts10 ts9 ts8 ts7 ts6 ts5 ts4 ts3 ts2 ts1 dromu_controller
.ends dromu

* rtl/dromu_ctrl.sv through Verilator; its bridges stand for the standard cells'
* pins, and every line they drive ends on a transistor inverter
.subckt dromu_controller rst_n ck cmp ovr_en ovr_code7 ovr_code6 ovr_code5 ovr_code4
+ ovr_code3 ovr_code2 ovr_code1 ovr_code0 trim_ld trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2
+ trim_in1 trim_in0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half_lsb trk_vin trk_agnd arm
+ sr8 sr7 sr6 sr5 sr4 sr3 sr2 sr1 sr0
+ sg8 sg7 sg6 sg5 sg4 sg3 sg2 sg1 sg0
+ st8 st7 st6 st5 st4 st3 st2 st1 st0
+ ts15 ts14 ts13 ts12 ts11 ts10 ts9 ts8 ts7 ts6 ts5 ts4 ts3 ts2 ts1
ain [rst_n ck cmp ovr_en ovr_code7 ovr_code6 ovr_code5 ovr_code4 ovr_code3 ovr_code2
+ ovr_code1 ovr_code0 trim_ld trim_in8 trim_in7 trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0]
+ [d_rst_n d_ck d_cmp d_ovr_en d_oc7 d_oc6 d_oc5 d_oc4 d_oc3 d_oc2 d_oc1 d_oc0 d_trim_ld
+ d_ti8 d_ti7 d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0] dromu_to_logic
actrl [d_rst_n d_ck d_cmp d_ovr_en d_oc7 d_oc6 d_oc5 d_oc4 d_oc3 d_oc2 d_oc1 d_oc0
+ d_trim_ld d_ti8 d_ti7 d_ti6 d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_ready
+ d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half_lsb d_trk_vin d_trk_agnd d_arm
+ d_sr8 d_sr7 d_sr6 d_sr5 d_sr4 d_sr3 d_sr2 d_sr1 d_sr0
+ d_sg8 d_sg7 d_sg6 d_sg5 d_sg4 d_sg3 d_sg2 d_sg1 d_sg0
+ d_st8 d_st7 d_st6 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0
+ d_ts15 d_ts14 d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4 d_ts3
+ d_ts2 d_ts1] dromu_ctrl
aout [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_ready
+ d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half_lsb d_trk_vin d_trk_agnd d_arm
+ d_sr8 d_sr7 d_sr6 d_sr5 d_sr4 d_sr3 d_sr2 d_sr1 d_sr0
+ d_sg8 d_sg7 d_sg6 d_sg5 d_sg4 d_sg3 d_sg2 d_sg1 d_sg0
+ d_st8 d_st7 d_st6 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0
+ d_ts15 d_ts14 d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4 d_ts3
+ d_ts2 d_ts1]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid ready
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half_lsb trk_vin trk_agnd arm
+ sr8 sr7 sr6 sr5 sr4 sr3 sr2 sr1 sr0
+ sg8 sg7 sg6 sg5 sg4 sg3 sg2 sg1 sg0
+ st8 st7 st6 st5 st4 st3 st2 st1 st0
+ ts15 ts14 ts13 ts12 ts11 ts10 ts9 ts8 ts7 ts6 ts5 ts4 ts3 ts2 ts1] dromu_from_logic
.model dromu_to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
.model dromu_ctrl d_cosim simulation="$ROOT/build/cosim/dromu_cosim.so" delay=0.5n
.model dromu_from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n input_load=1f)
.ends dromu_controller
