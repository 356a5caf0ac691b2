* offset: input offset of the sense amplifier, by bisection on the bitline differential
* The sense_amp with its bitline loads and its next stage (out_latch, 10 fF on Q). Each trial: both
* bitlines precharged at vdd, then moved to vcm +- vd/2 (vcm = vdd - 0.1 V, the level at sense
* time) and settled; ISOB rises (isolation closes), SAE rises one buffer later and the latch
* resolves; the sign of SO - SOB says on which side of the offset vd lies. vd is bisected over
* +-150 mV down to a bracket under 0.05 mV; the offset is the vd where the decision flips.
* Printed figure: vos_mv (signed, mV). A bracket that never flips prints an error, no figure.
* Sign: vos_mv > 0 means BL must exceed BLB by vos_mv for the amplifier to read a 1.

.param vd=0
.param vcm={vdd-0.1}
.param tbl=0.4n tsense=1.6n

Vdd VDD 0 {vdd}
* bench driver supply, apart from the amplifier's
Vdb VDB 0 {vdd}

* bitlines: source resistance 2 kohm (about a read cell plus the column wire), moved after a
* precharged start with 100 ps edges
Vbl  BLS  0 PWL(0 {vdd} {tbl} {vdd} {tbl+0.1n} {vcm+vd/2})
Vblb BLBS 0 PWL(0 {vdd} {tbl} {vdd} {tbl+0.1n} {vcm-vd/2})
Rbl  BLS  BL  2k
Rblb BLBS BLB 2k
* column load, an estimate: 16 cells' pass-gate drain junctions + precharge + write driver +
* ~50 um of metal2, ~35 fF a bitline
Cbl  BL  0 35f
Cblb BLB 0 35f

* ISOB and SAE: a 100 ps trip edge through bench CMOS inverters (ISOB and SAE edges ~110-130 ps
* 10-90 at tt); SAE follows ISOB through a buffer (two inverters, ~120 ps at tt), so the isolation
* is closed when the foot fires, as in the control.
Vtrip TRIPB 0 PWL(0 {vdd} {tsense} {vdd} {tsense+0.1n} 0)
XPD1 ISOB TRIPB VDB VDB sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XND1 ISOB TRIPB 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2 SAEN ISOB  VDB VDB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 SAEN ISOB  0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD3 SAE  SAEN  VDB VDB sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XND3 SAE  SAEN  0   0   sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* line loads, estimates: the other 15 sense amplifiers' gates (ISOB: two 1 um isolation pfets,
* ~3 fF an amplifier; SAE: the 2 um foot and the output latch's SAE inverter, ~5.5 fF) + ~100 um
* of metal1 along the row, ~15 fF
Ciso ISOB 0 60f
Csae SAE  0 100f

Xsa BL BLB ISOB SAE SO SOB VDD 0 sense_amp
Xol SO SOB SAE Q VDD 0 out_latch
* macro output load
Cq Q 0 10f

.options noinit
* the output latch starts holding Q = 0 (left to the operating point, a closed latch may sit at its
* metastable point); the offset moves by ~0.2 mV with the stored datum (tt)
.ic v(xol.qi)=0 v(xol.qbi)={vdd}

.control
set num_threads=1
* every loop vector is made here, before the first analysis, so it lives in the const plot
let lo = -0.15
let hi = 0.15
let mid = 0
let nlast = 0
let vsup = 0
let dlo = 0
let dhi = 0
let dmid = 0
let swing = 0
let trials = 0

* the decision at each end of the bracket: 1 reads a 1 (SO above SOB), 0 reads a 0
alterparam vd = -0.15
reset
tran 5p 2.4n 0 10p
let nlast = length(time) - 1
let vsup = v(vdd)[nlast]
let dlo = v(so)[nlast] gt v(sob)[nlast]
let swing = abs(v(so)[nlast] - v(sob)[nlast])
if swing lt 0.8 * vsup
  echo "Error: no full swing at vd = -150 mV"
end
destroy all
alterparam vd = 0.15
reset
tran 5p 2.4n 0 10p
let nlast = length(time) - 1
let dhi = v(so)[nlast] gt v(sob)[nlast]
let swing = abs(v(so)[nlast] - v(sob)[nlast])
if swing lt 0.8 * vsup
  echo "Error: no full swing at vd = +150 mV"
end
destroy all

if dlo = dhi
  echo "Error: the decision never flips over vd = -150 .. +150 mV: no offset found"
else
  while hi - lo gt 5e-5
    let mid = (lo + hi) / 2
    alterparam vd = $&mid
    reset
    tran 5p 2.4n 0 10p
    let nlast = length(time) - 1
    let dmid = v(so)[nlast] gt v(sob)[nlast]
    destroy all
    if dmid = dlo
      let lo = mid
    else
      let hi = mid
    end
    let trials = trials + 1
  end
  let vos_mv = 1000 * (lo + hi) / 2
  echo "bisection: $&trials trials, bracket $&lo .. $&hi V"
  print vos_mv
end
.endc
.end
