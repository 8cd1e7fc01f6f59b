.subckt hemrx vdd vss iin en q1 q0 outp outn
xcore vdd vdd vdd vdd vdd vdd vss iin en q1 q0 outp outn vref vref hemrx_core
.ends

* Every block has its own supply pin, and the offset loop's output reaches limiter1 through
* vref_loop and vref_in. Benches use the core to read a block's current or to open the loop.
.subckt hemrx_core vdd_bias vdd_tia vdd_lim1 vdd_lim2 vdd_buf vdd_loop vss iin en q1 q0 outp outn
+ vref_loop vref_in

* BIAS
xbias vdd_bias vss en enb ib_tia ib_lim1 ib_lim2 ib_loop bias

* SIGNAL PATH
xtia vdd_tia vss iin vtia ib_tia enb tia
xlim1 vdd_lim1 vss vtia vref_in lim1p lim1n ib_lim1 q1 q0 enb limiter1
* crossed so that light reads as a positive output
xlim2 vdd_lim2 vss lim1n lim1p lim2p lim2n ib_lim2 q1 q0 enb limiter2
xbuf vdd_buf vss lim2p lim2n outp outn enb buffer

* OFFSET LOOP
* senp takes outn, so the loop pulls vref toward the mean of vtia
xloop vdd_loop vss outn outp vtia vref_loop ib_loop enb offset_loop

* WIRE LOADS
cw_vtia vtia vss 4f ; tia to limiter1 and preset switch
cw_vref vref_loop vss 3f
cw_lim1p lim1p vss 3f
cw_lim1n lim1n vss 3f
cw_lim2p lim2p vss 3f
cw_lim2n lim2n vss 3f
cw_enb enb vss 8f ; runs to every block

.ends
