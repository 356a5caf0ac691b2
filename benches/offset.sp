* offset: input offset of the sense amplifier in its column, by bisection on the bitline differential

* vd > 0 lowers BLB by about vd (vd < 0 lowers BL), so a positive offset means BL must exceed BLB
* by vos_mv for the amplifier to read a 1
.param vd=0.1 din=0
* the pulse: 200 ps at a current set from an estimate of the bitline's load (~50 fF); the offset
* is read from the bitlines themselves, so the estimate only scales vd
.param cest=50f tw=0.2n
.param ibl={cest*max(-vd, 0)/tw} iblb={cest*max(vd, 0)/tw}

* SUPPLIES: the column's, the amplifier's own (its energy) and the bench drivers'
Vdd VDD 0 {vdd}
Vsa VSA 0 {vdd}
Vdb VDB 0 {vdd}
Vhalf HALF 0 {vdd/2}

* ---- COLUMN 0: bit cells with their word lines low, precharge, write driver, wire, amplifier, out latch
XC0 BL BLB 0 VDD 0 bitcell
XC1 BL BLB 0 VDD 0 bitcell
XC2 BL BLB 0 VDD 0 bitcell
XC3 BL BLB 0 VDD 0 bitcell
XC4 BL BLB 0 VDD 0 bitcell
XC5 BL BLB 0 VDD 0 bitcell
XC6 BL BLB 0 VDD 0 bitcell
XC7 BL BLB 0 VDD 0 bitcell
XC8 BL BLB 0 VDD 0 bitcell
XC9 BL BLB 0 VDD 0 bitcell
XC10 BL BLB 0 VDD 0 bitcell
XC11 BL BLB 0 VDD 0 bitcell
XC12 BL BLB 0 VDD 0 bitcell
XC13 BL BLB 0 VDD 0 bitcell
XC14 BL BLB 0 VDD 0 bitcell
XC15 BL BLB 0 VDD 0 bitcell
XPD BL BLB PREB VDD precharge
XWD BL BLB DIN WEN VDD 0 write_driver
* the drawn column's wire, estimated (spice/gen_parents.py)
CWBL BL 0 18f
CWBLB BLB 0 18f
Xsa BL BLB SAE PREB SO SOB VSA 0 sense_amp
Xol SO SOB Q VDD 0 out_latch
* macro output load and Q's wire
CQ Q 0 12f

* ---- BENCH DRIVERS on the bench supply, each through CMOS inverters
.subckt benchinv A Y VB wp=2.0 wn=1.0
XP Y A VB VB sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN Y A 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends benchinv
* DIN and WEN held (a read: WEN low)
VDIN DIN_n 0 {vdd*(1-din)}
XBDIN DIN_n DIN VDB benchinv
VWEN WEN_n 0 {vdd}
XBWEN WEN_n WEN VDB benchinv
* PREB rises at 0.3 ns and falls at 2.4 ns (the reset after SAE's fall), through a driver of the
* control's size; line load: the other 15 columns' precharge and reset gates and the wire, ~90 fF
VPRE PRE_n 0 PWL(0 {vdd} 0.25n {vdd} 0.35n 0 2.35n 0 2.45n {vdd})
XBPRE PRE_n PREB VDB benchinv wp=6.0 wn=3.0
CLPREB PREB 0 90f
* SAE rises after 1.05 ns and falls after 2.15 ns: a stage of the trip's NAND2 strength, then a
* driver of the control's size; line load: the other 15 amplifiers' feet as one gate of their
* area, and the wire
VTRIP TRIP 0 PWL(0 0 1.05n 0 1.15n {vdd} 2.15n {vdd} 2.25n 0)
XBSAN TRIP SAN VDB benchinv wp=1.5 wn=1.25
XBSAE SAN SAE VDB benchinv wp=5.0 wn=2.0
XLSAE 0 SAE 0 0 sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=0 as=0 pd=0 ps=0
CWSAE SAE 0 8f
* the bitline pulse: 0.6 to 0.8 ns, 20 ps edges; the bitlines float from 0.82 ns on
IBL BL 0 PWL(0 0 0.6n 0 0.62n {ibl} 0.8n {ibl} 0.82n 0)
IBLB BLB 0 PWL(0 0 0.6n 0 0.62n {iblb} 0.8n {iblb} 0.82n 0)

* the cells hold a checkerboard; the out latch holds Q = 0 (a closed latch left to the operating
* point may sit at its metastable point)
.ic v(xc0.q)=0 v(xc1.q)={vdd} v(xc2.q)=0 v(xc3.q)={vdd} v(xc4.q)=0 v(xc5.q)={vdd} v(xc6.q)=0
+ v(xc7.q)={vdd} v(xc8.q)=0 v(xc9.q)={vdd} v(xc10.q)=0 v(xc11.q)={vdd} v(xc12.q)=0
+ v(xc13.q)={vdd} v(xc14.q)=0 v(xc15.q)={vdd}
+ v(xc0.qb)={vdd} v(xc1.qb)=0 v(xc2.qb)={vdd} v(xc3.qb)=0 v(xc4.qb)={vdd} v(xc5.qb)=0
+ v(xc6.qb)={vdd} v(xc7.qb)=0 v(xc8.qb)={vdd} v(xc9.qb)=0 v(xc10.qb)={vdd} v(xc11.qb)=0
+ v(xc12.qb)={vdd} v(xc13.qb)=0 v(xc14.qb)={vdd} v(xc15.qb)=0
+ v(xol.qi)=0 v(xol.qbi)={vdd}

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
let vos0 = 0
let vos1 = 0
let state = 0
let tres = 0
let efj = 0
let tsae = -1
let tsob = -1

* ---- AT vd = +100 mV, DIN low: SAE at half supply to SOB at half supply, and the amplifier's own
* supply over the decision and the reset on PREB
alterparam din = 0
alterparam vd = 0.1
reset
tran 5p 3.2n 0 10p
let vsup = v(vdd)[0]
meas tran tsae when v(sae)=v(half) rise=1
meas tran tsob when v(sob)=v(half) fall=1
meas tran qsa integ i(vsa) from=0.9n to=3.2n
meas tran so_at find v(so) at=2.1n
if so_at gt 0.8 * vsup & tsae gt 0 & tsob gt tsae
  let tres = (tsob - tsae) * 1e12
  echo "t_resolve_ps = $&tres"
  let efj = -qsa * vsup * 1e15
  echo "e_decision_fj = $&efj"
else
* an offset past +100 mV reads a 0 here: a result, not a failed run; the bisection below finds it
  echo "a +100 mV input read a 0 within 1 ns of SAE (SO at $&so_at V): no t_resolve_ps or e_decision_fj"
end
destroy all

* ---- BISECTION, once with DIN low and once with DIN high (design review L3.13: an unequal load on
* BL and BLB turns the latch's kick into offset): vd over +-150 mV to a bracket under 0.05 mV; the
* decision is SO against SOB 1 ns after SAE, the offset BL - BLB just before SAE's edge at the
* bracket's two ends (their mean)
foreach dstate 0 1
  alterparam din = $dstate
  let ok = 1
  * the decision at each end of the bracket: 1 reads a 1 (SO above SOB), 0 reads a 0
  alterparam vd = -0.15
  reset
  tran 5p 2.15n 0 10p
  let nlast = length(time) - 1
  let dlo = v(so)[nlast] gt v(sob)[nlast]
  let swing = abs(v(so)[nlast] - v(sob)[nlast])
  if swing lt 0.8 * vsup
    echo "Error: no full swing at vd = -150 mV (DIN $dstate)"
    let ok = 0
  end
  destroy all
  alterparam vd = 0.15
  reset
  tran 5p 2.15n 0 10p
  let nlast = length(time) - 1
  let dhi = v(so)[nlast] gt v(sob)[nlast]
  let swing = abs(v(so)[nlast] - v(sob)[nlast])
  if swing lt 0.8 * vsup
    echo "Error: no full swing at vd = +150 mV (DIN $dstate)"
    let ok = 0
  end
  destroy all
  if dlo = dhi
    echo "Error: the decision never flips over vd = -150 .. +150 mV (DIN $dstate): no offset found"
    let ok = 0
  end
  if ok = 1
    let lo = -0.15
    let hi = 0.15
    let dvlo = -1
    let dvhi = -1
    let trials = 0
    while hi - lo gt 5e-5
      let mid = (lo + hi) / 2
      alterparam vd = $&mid
      reset
      tran 5p 2.15n 0 10p
      let nlast = length(time) - 1
      let dmid = v(so)[nlast] gt v(sob)[nlast]
      meas tran dvm find v(bl) at=1.0n
      meas tran dvmb find v(blb) at=1.0n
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
      echo "Error: the bracket kept an end at +-150 mV (DIN $dstate): no offset found"
    else
      echo "bisection (DIN $dstate): $&trials trials, bracket $&lo .. $&hi V of vd, BL - BLB $&dvlo .. $&dvhi V"
      if $dstate = 0
        let vos0 = 500 * (dvlo + dvhi)
        let state = state + 1
      else
        let vos1 = 500 * (dvlo + dvhi)
        let state = state + 2
      end
    end
  end
end
if state = 1 | state = 3
  let vos_mv = vos0
  print vos_mv
end
if state = 2 | state = 3
  let vos_din1_mv = vos1
  print vos_din1_mv
end
if state = 3
  let dvos_din_mv = vos1 - vos0
  print dvos_din_mv
end
.endc
.end
