* Analog top
.subckt analog_top ref_in ref_clk fb clk_i_p clk_i_n clk_q_p clk_q_n m0 m1 m2 m3 m4
+ en en_bias rst_pfd rst_div preset0 preset1 hold boost trim0 trim1 trim2 tail0 tail1 tail2
+ coarse0 coarse1 coarse2 coarse3 medium0 medium1 medium2 medium3 vdd vss

* reference and bias
xrefbuf ref_in ref_clk vdd vss refbuf
xbias en_bias iref_cp ibn_vco ibn_cml ibn_buf vlo vmid vhi vdd vss bias

* detector, pump and filter
xpfd ref_clk fb rst_pfd up upb dn dnb vdd vss pfd
xpump up upb dn dnb cp vbuf vlo vmid vhi iref_cp en rst_pfd preset0 preset1 hold boost trim0 trim1 trim2 vdd vss pump
* current probe of 0 V, so that benches can read the pump's charge per cycle
vprobe_cp cp filter_in 0
xfilter filter_in vtune vbuf hold boost vdd vss filter

* oscillator
xtank tank_p tank_n vtune ibn_vco en tail0 tail1 tail2 coarse0 coarse1 coarse2 coarse3
+ medium0 medium1 medium2 medium3 vdd vss tank

* quadrature clocks and the divider chain
xclock tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n ibn_cml ibn_buf en vdd vss clock_out
xchain div_p div_n fb m0 m1 m2 m3 m4 ibn_cml en rst_div vdd vss divider_chain
cwire_fb fb vss 20f
.ends analog_top
