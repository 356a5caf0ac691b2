* snm: read static noise margin of the bit cell (butterfly of one cell, word line and both bitlines at vdd)
* One instance: mismatch is drawn per device, so both halves of the butterfly must come from the
* same cell. Each storage node is driven in turn through a resistor tied to its flattened name
* (xc.q, xc.qb): 1 mOhm forces the node, 1 TOhm leaves it free (1e12 Ohm at 1.98 V is 2 pA,
* far below the cell's currents). The other node is read as the driven node sweeps 0..vdd.
* measure/snm.py (the bench's post script) finds the largest square in each lobe.
Vdd VDD 0 {vdd}
* ports BL BLB WL VDD VSS: a read, word line and both bitlines held at vdd
Xc VDD VDD VDD VDD 0 bitcell
Vq srcq 0 0
Rq srcq xc.q 1e-3
Vqb srcqb 0 0
Rqb srcqb xc.qb 1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the sweep's end is the corner's supply: read it from the circuit, since .param is not a vector
op
let vtop = v(vdd)
set vtop = "$&vtop"
* curve A: q forced, qb read
dc vq 0 $vtop 2m
wrdata snm_qb_of_q.dat v(xc.qb)
* curve B: qb forced, q read
alter rq 1e12
alter rqb 1e-3
dc vqb 0 $vtop 2m
wrdata snm_q_of_qb.dat v(xc.q)
.endc
.end
