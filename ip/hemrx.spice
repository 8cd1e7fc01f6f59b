.subckt hemrx vdd vss iin en q1 q0 outp outn

* BIAS
xbias vdd vss en enb ib_tia ib_lim1 ib_lim2 ib_buf ib_loop bias

* SIGNAL PATH
xtia vdd vss iin vtia ib_tia enb tia
xlim1 vdd vss vtia vref lim1p lim1n ib_lim1 q1 q0 limiter1
* crossed so that light reads as a positive output
xlim2 vdd vss lim1n lim1p lim2p lim2n ib_lim2 q1 q0 limiter2
xbuf vdd vss lim2p lim2n outp outn ib_buf buffer

* OFFSET LOOP
* senp takes outn, so the loop pulls vref toward the mean of vtia
xloop vdd vss outn outp vtia vref ib_loop enb offset_loop

* WIRE LOADS
cw_vtia vtia vss 4f ; tia to limiter1 and preset switch
cw_vref vref vss 3f
cw_lim1p lim1p vss 3f
cw_lim1n lim1n vss 3f
cw_lim2p lim2p vss 3f
cw_lim2n lim2n vss 3f
cw_enb enb vss 5f ; runs to tia and offset loop

.ends
