* CMOS 2/3 divider cell

.subckt div23 clk clk_b p modin modout out rst vdd vss

* reset
xreset reset_b rst vdd vss sg13g2_inv_1

* state flip-flop, s takes not (s or (mod and p))
xnext state_d modout p out vdd vss sg13g2_a21oi_1
xstate out out_b clk state_d reset_b vdd vss sg13g2_dfrbp_1

* modulus flip-flop, mod takes modin and s
* A kit flip-flop takes 240 ps from clock to output at the slow corner, too much
* of the one input period in which the modulus loop of cells 1 and 2 must close,
* so this one is built from transistors. Reset leaves mod high, as it is just
* after the chain's output edge.
xgate mod_d modin out vdd vss sg13g2_and2_1
xmod modout clk clk_b mod_d rst vdd vss div23_flop

.ends div23

* Fast flip-flop with a reset that sets its output
.subckt div23_flop q clk clk_b d rst vdd vss

* master, transparent while clk is low
xpassmn d clk_b master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, the data path has two input periods
xpassmp d clk master vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, the data path has two input periods
xmasterp master_b master vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives the slave through its gate
xmastern master_b master vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives the slave through its gate
xkeepmp master master_b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper, long so that the gate overpowers it
xkeepmn master master_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper, long so that the gate overpowers it

* slave, transparent while clk is high
* clk_b comes from the stage before clk in the first cell's converter, so the
* pmos opens one gate delay ahead of the nmos. Both latches conduct for that
* delay, which is safe because d moves only a flip-flop delay after each edge.
xpasssn master_b clk slave vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ passes the fall of slave
xpasssp master_b clk_b slave vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ passes the rise of slave, which moves mod2 low inside the modulus loop
xoutp q slave vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ drives the first cell's modulus inverter, the register clock and a gate
xoutn q slave vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives the first cell's modulus inverter, the register clock and a gate
xkeepsp slave q vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper, long so that the gate overpowers it
xkeepsn slave q vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ weak keeper, long so that the gate overpowers it

* reset, pulls slave low so that q is high
xreset slave rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ overpowers the weak keeper

.ends div23_flop
