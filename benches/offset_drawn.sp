* offset_drawn: input offset of the sense amplifier inside the drawn column pair, by bisection on the bitline differential
.param vd=0.1
* the pulse: 200 ps at a current set from the drawn bitline's load (bench cratio on the extraction:
* 17.5 fF at tt, its input gate besides); the offset is read from the bitlines themselves, so the
* estimate only scales vd
.param cest=19f tw=0.2n
.param ibl={cest*max(-vd, 0)/tw} iblb={cest*max(vd, 0)/tw}

* ---- SUPPLIES: the macro's and the bench drivers'
Vdd VDD 0 {vdd}
Vdb VDB 0 {vdd}
Vhalf HALF 0 {vdd/2}

* ---- COLUMN PAIR: the word lines on one bench driver; the replica's low
XCP BL BLB RBL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL 0 0 0 0 PREB SAE
+ WEN DIN Q SO SOB VDD 0 colpair
* macro output load and Q's wire
CQ Q 0 12f
* the macro's other 15 columns on PREB (precharge gates 2.42 um, reset gates 5 x 0.42 um each) and
* on SAE (feet 0.6 um each), each kind as one device of their gate area, and the wires
XLPRE VDD PREB VDD VDD sky130_fd_pr__pfet_01v8 w=36.3 l=0.15 ad=0 as=0 pd=0 ps=0
XLSAP VDD PREB VDD VDD sky130_fd_pr__pfet_01v8 w=31.5 l=0.15 ad=0 as=0 pd=0 ps=0
XLSAE 0 SAE 0 0 sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=0 as=0 pd=0 ps=0
CWPREB PREB 0 8f
CWSAE SAE 0 8f

* ---- BENCH DRIVERS on the bench supply, each through CMOS inverters
.subckt benchinv A Y VB wp=2.0 wn=1.0
XP Y A VB VB sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends benchinv
* the cells hold 0s, set at the operating point through the bitlines with every word line high
* (both views name only the pair's ports); the word lines fall from 0.2 ns
VWL WL_n 0 PWL(0 0 0.2n 0 0.25n {vdd})
XBWL WL_n WL VDB benchinv wp=4.0 wn=2.0
* WEN and DIN held low (a read)
VWEN WEN_n 0 {vdd}
XBWEN WEN_n WEN VDB benchinv
VDIN DIN_n 0 {vdd}
XBDIN DIN_n DIN VDB benchinv
* PREB high until the word lines are low, low from 0.4 to 1.4 ns (precharge from the bitline at 0
* and the amplifier's reset), then high through the decision; a driver of the control's size
VPRE PRE_n 0 PWL(0 0 0.35n 0 0.45n {vdd} 1.35n {vdd} 1.45n 0)
XBPRE PRE_n PREB VDB benchinv wp=6.0 wn=3.0
* SAE rises after 2.15 ns: a stage of the trip's NAND2 strength, then the control's SAE driver
VTRIP TRIP 0 PWL(0 0 2.15n 0 2.25n {vdd})
XBSAN TRIP SAN VDB benchinv wp=1.5 wn=1.25
XBSAE SAN SAE VDB benchinv wp=8.0 wn=3.0
* the bitline pulse: 1.7 to 1.9 ns, 20 ps edges; the bitlines float from 1.92 ns
IBL BL 0 PWL(0 0 1.7n 0 1.72n {ibl} 1.9n {ibl} 1.92n 0)
IBLB BLB 0 PWL(0 0 1.7n 0 1.72n {iblb} 1.9n {iblb} 1.92n 0)

* the out latch holds Q = 0 (a closed latch left to the operating point may sit at its metastable
* point); Q is a port, so both views hold it
.ic v(q)=0 v(bl)=0 v(blb)={vdd}

.control
set num_threads=1
* every loop vector is made here, before the first analysis, so it lives in the const plot
let vsup = 0
let lo = 0
let hi = 0
let mid = 0
let dlo = 0
let dhi = 0
let dmid = 0
let dvlo = 0
let dvhi = 0
let dvnow = 0
let swing = 0
let trials = 0
let nlast = 0
let ok = 1

* ---- ENDS: the decision at vd = -150 and +150 mV (1: SO above SOB, a 1 read), each a full swing
alterparam vd = -0.15
reset
tran 5p 3.25n 0 10p
let vsup = v(vdd)[0]
let nlast = length(time) - 1
let dlo = v(so)[nlast] gt v(sob)[nlast]
let swing = abs(v(so)[nlast] - v(sob)[nlast])
if swing lt 0.8 * vsup
  echo "Error: no full swing at vd = -150 mV"
  let ok = 0
end
destroy all
alterparam vd = 0.15
reset
tran 5p 3.25n 0 10p
let nlast = length(time) - 1
let dhi = v(so)[nlast] gt v(sob)[nlast]
let swing = abs(v(so)[nlast] - v(sob)[nlast])
if swing lt 0.8 * vsup
  echo "Error: no full swing at vd = +150 mV"
  let ok = 0
end
destroy all
if dlo = dhi
  echo "Error: the decision never flips over vd = -150 .. +150 mV: no offset found"
  let ok = 0
end

* ---- BISECTION to a bracket under 0.05 mV of vd; the offset is BL - BLB at 2.1 ns, just before
* SAE's edge, the mean of the bracket's two ends: positive when BL must exceed BLB to read a 1
if ok = 1
  let lo = -0.15
  let hi = 0.15
  let dvlo = -1
  let dvhi = -1
  while hi - lo gt 5e-5
    let mid = (lo + hi) / 2
    alterparam vd = $&mid
    reset
    tran 5p 3.25n 0 10p
    let nlast = length(time) - 1
    let dmid = v(so)[nlast] gt v(sob)[nlast]
    meas tran dvm find v(bl) at=2.1n
    meas tran dvmb find v(blb) at=2.1n
    let dvnow = dvm - dvmb
    destroy all
    if dmid = dlo
      let lo = mid
      let dvlo = dvnow
    else
      let hi = mid
      let dvhi = dvnow
    end
    let trials = trials + 1
  end
  if dvlo = -1 | dvhi = -1
    echo "Error: the bracket kept an end at +-150 mV: no offset found"
    let ok = 0
  end
end
if ok = 1
  echo "bisection: $&trials trials, bracket $&lo .. $&hi V of vd, BL - BLB $&dvlo .. $&dvhi V"
  let vos = 500 * (dvlo + dvhi)
  echo "vos_drawn_mv = $&vos"
end
.endc
.end
