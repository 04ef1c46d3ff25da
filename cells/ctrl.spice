* arrayramp control logic in d_cosim

.subckt ctrl vdd vss clk rst_n rst intg ch0 ch1 gain0 gain1 gain2 cmp int_rst park cal
+ sel0 sel1 sel2 sel3 a1 a2 g0 g1 g2 pshort cmp_clk t0 t1 t2 t3 t4 t5 half cal_done

* input bridges
ainputs [clk rst_n rst intg ch0 ch1 gain0 gain1 gain2 cmp]
+ [dclk drst_n drst dintg dch0 dch1 dgain0 dgain1 dgain2 dcmp] ctrl_inputs
.model ctrl_inputs adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic, most significant bit first
acore [dclk drst_n drst dintg dch0 dch1 dgain0 dgain1 dgain2 dcmp]
+ [dint_rst dpark dcal dsel0 dsel1 dsel2 dsel3 da1 da2 dg0 dg1 dg2 dpshort dcmp_clk
+ dt0 dt1 dt2 dt3 dt4 dt5 dhalf dcal_done] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arrayramp_ctrl.vvp"]

* output bridges
aoutputs [dint_rst dpark dcal dsel0 dsel1 dsel2 dsel3 da1 da2 dg0 dg1 dg2 dpshort dcmp_clk
+ dt0 dt1 dt2 dt3 dt4 dt5 dhalf dcal_done]
+ [int_rst park cal sel0 sel1 sel2 sel3 a1 a2 g0 g1 g2 pshort cmp_clk
+ t0 t1 t2 t3 t4 t5 half cal_done] ctrl_outputs
.model ctrl_outputs dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* wire loads of the inputs
xcw0 clk vss cparasitic c=20f
xcw1 rst_n vss cparasitic c=10f
xcw2 rst vss cparasitic c=10f
xcw3 intg vss cparasitic c=10f
xcw4 ch0 vss cparasitic c=10f
xcw5 ch1 vss cparasitic c=10f
xcw6 gain0 vss cparasitic c=10f
xcw7 gain1 vss cparasitic c=10f
xcw8 gain2 vss cparasitic c=10f
xcw9 cmp vss cparasitic c=5f
.ends ctrl
