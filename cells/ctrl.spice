* arrayramp control logic in d_cosim

.subckt ctrl vdd vss clk rst_n rst intg ch0 ch1 gain0 gain1 gain2 cmp int_rst park cal
+ sel0 sel1 sel2 sel3 a1 a2 g0 g1 g2 pshort cmp_clk t0 t1 t2 t3 t4 t5 half cal_done

* input buffers, as the logic's own input gates
* The bridges read a node that a kit gate drives rail to rail into the
* load of the logic behind it. Reading the pins through their 1 kOhm
* source, or a buffer with no load, stopped runs with "timestep too small"
* as the clock or the comparator crossed the bridge's threshold.
xib_clk clk clk_b vdd vss inv
xob_clk clk_b clk_i vdd vss inv
xib_rst_n rst_n rst_n_b vdd vss inv
xob_rst_n rst_n_b rst_n_i vdd vss inv
xib_rst rst rst_b vdd vss inv
xob_rst rst_b rst_i vdd vss inv
xib_intg intg intg_b vdd vss inv
xob_intg intg_b intg_i vdd vss inv
xib_ch0 ch0 ch0_b vdd vss inv
xob_ch0 ch0_b ch0_i vdd vss inv
xib_ch1 ch1 ch1_b vdd vss inv
xob_ch1 ch1_b ch1_i vdd vss inv
xib_gain0 gain0 gain0_b vdd vss inv
xob_gain0 gain0_b gain0_i vdd vss inv
xib_gain1 gain1 gain1_b vdd vss inv
xob_gain1 gain1_b gain1_i vdd vss inv
xib_gain2 gain2 gain2_b vdd vss inv
xob_gain2 gain2_b gain2_i vdd vss inv
xib_cmp cmp cmp_b vdd vss inv
xob_cmp cmp_b cmp_i vdd vss inv

* input bridges
ainputs [clk_i rst_n_i rst_i intg_i ch0_i ch1_i gain0_i gain1_i gain2_i cmp_i]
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

* wire loads of the buffered inputs, the clock with its tree
xcl0 clk_i vss cparasitic c=50f
xcl1 rst_n_i vss cparasitic c=10f
xcl2 rst_i vss cparasitic c=10f
xcl3 intg_i vss cparasitic c=10f
xcl4 ch0_i vss cparasitic c=10f
xcl5 ch1_i vss cparasitic c=10f
xcl6 gain0_i vss cparasitic c=10f
xcl7 gain1_i vss cparasitic c=10f
xcl8 gain2_i vss cparasitic c=10f
xcl9 cmp_i vss cparasitic c=10f

* wire loads of the inputs, the clock line across the logic and the PGA
xcw0 clk vss cparasitic c=200f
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
