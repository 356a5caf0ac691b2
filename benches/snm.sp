* snm: read static noise margin of the bit cell (butterfly of one cell, word line and both bitlines at vdd)
Vdd VDD 0 {vdd}
* ---- THE CELL: one instance, since mismatch is drawn per device and both halves of the butterfly
* must come from the same cell; a read, word line and both bitlines held at vdd
Xc VDD VDD VDD VDD 0 bitcell
* each storage node driven in turn through a resistor tied to its flattened name: 1 mOhm forces
* it, 1 TOhm leaves it free (2 pA at 1.98 V, far below the cell's currents); measure/snm.py finds
* the largest square in each lobe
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
