* Differential coil pi model
.subckt coil_pi p n sub ct

* series branch, two halves meeting at the centre tap
* L = 1.6 nH differential, so each half is 0.8 nH
* R = omega L / Q = 2 pi 3.125 GHz 1.6 nH / 10 = 3.14 ohm, 1.57 ohm each half
rsp p mp 1.5708
lsp mp ct 0.8n
lsn ct mn 0.8n
rsn mn n 1.5708

* substrate branches, C-R from each end to sub
* Cox = 20 fF a side, an estimate for a 1.6 nH spiral on the top metal
* Rsub = 400 ohm, so omega Rsub Cox = 0.16 and the branch adds under 1% loss at 3.125 GHz
coxp p xp 20f
rsubp xp sub 400
coxn n xn 20f
rsubn xn sub 400
.ends coil_pi
