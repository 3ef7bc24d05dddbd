* Quadrature clock outputs

.subckt clock_out tank_p tank_n clk_i_p clk_i_n clk_q_p clk_q_n div_p div_n ibias_cml ibias_buf en vdd vss

* quadrature divider, I also feeds the divider chain
xdivide tank_p tank_n div_p div_n q_p q_n ibias_cml en vdd vss div2

* CML buffers between the divider and the output buffers
* Two self-biased receivers on each divider output took a third of its swing at ff and
* 125 C, and the chain's first cell then lost feedback edges.
xbufferi div_p div_n buffer_ip buffer_in ibias_cml en vdd vss cml_buffer
xbufferq q_p q_n buffer_qp buffer_qn ibias_cml en vdd vss cml_buffer

* output buffers, self-biased
xbufip buffer_ip buffer_in clk_i_p en vdd vss outbuf
xbufin buffer_in buffer_ip clk_i_n en vdd vss outbuf
xbufqp buffer_qp buffer_qn clk_q_p en vdd vss outbuf
xbufqn buffer_qn buffer_qp clk_q_n en vdd vss outbuf

* Q carries a copy of the chain's input stage
xdummy q_p q_n ibias_cml en vdd vss div23_cml_load

* wire loads
cwireip div_p vss 20f
cwirein div_n vss 20f
cwireqp q_p vss 20f
cwireqn q_n vss 20f
cwirebip buffer_ip vss 20f
cwirebin buffer_in vss 20f
cwirebqp buffer_qp vss 20f
cwirebqn buffer_qn vss 20f

.ends clock_out
