* Quadrature clock outputs

.subckt clock_out tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n ibias_cml ibias_buf en vdd vss

* quadrature divider, I also feeds the divider chain
xdivide tank_p tank_n div_p div_n q_p q_n ibias_cml en vdd vss div2

* output buffers, self-biased, so ibias_buf is not used
xbufip div_p div_n clk_i_p en vdd vss outbuf
xbufin div_n div_p clk_i_n en vdd vss outbuf
xbufqp q_p q_n clk_q_p en vdd vss outbuf
xbufqn q_n q_p clk_q_n en vdd vss outbuf

* Q carries a copy of the chain's input stage
xdummy q_p q_n ibias_cml en vdd vss div23_cml_load

* wire loads
cwireip div_p vss 20f
cwirein div_n vss 20f
cwireqp q_p vss 20f
cwireqn q_n vss 20f

.ends clock_out
