* dff_timing: setup and hold of the macro's inputs, for the datasheet's input timing
.param tclk = 3n
.param ta = 2n tb = 10n
.param va = 0 vb = 1 vc = 1

Vdd VDD 0 {vdd}
Vbench VB 0 {vdd}
Vhalf HALF 0 {vdd/2}

* BENCH DRIVERS: CMOS inverters on the bench supply; the PWL sources give the complements
XPD DI DN VB VB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XND DI DN 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPC CK CN VB VB sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XNC CK CN 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
VCN CN 0 PWL(0 {vdd} 0.95n {vdd} 1.05n 0 1.95n 0 2.05n {vdd} {tclk-0.05n} {vdd} {tclk+0.05n} 0)
VDN DN 0 PWL(0 {vdd*(1-va)} {ta-0.05n} {vdd*(1-va)} {ta+0.05n} {vdd*(1-vb)} {tb-0.05n} {vdd*(1-vb)} {tb+0.05n} {vdd*(1-vc)})

* THE REGISTERS AND THEIR LOADS: an address register (A, CS and WE) on CLK, and a data register
* behind its hold delay on the clock gate's DCLK (a write cycle: CS and WE high)
XFF DI CK Q VDD 0 dff
XCG CK VDD VDD DCLK VDD 0 icg
XDH DI DID VDD 0 dhold
XFD DID DCLK QD VDD 0 dff
* the other 20 registers and the control on CLK, ~55 fF; the other 15 data registers on DCLK
CCK CK 0 55f
CDCK DCLK 0 33f
CQ Q 0 11f
CQD QD 0 11f

.control
set num_threads=1
* ---- SETUP AND HOLD, counted between the PWL sources' mid-edges at the bench drivers' inputs,
* not at the pins (the drivers delay CLK more than D): a first edge at 1 ns sets Q to the old
* datum, the edge under test is at 3 ns. The clock gate's CS and WE are tied high, so their setup
* as its enables is not timed here. Setup: the latest D change before it for which Q takes the
* new datum no more than 10% later than with D settled 1 ns early; hold: the earliest change back
* to the old datum after it for which Q still does. Both by bisection to 1 ps, for each direction
* of the datum, the larger printed (a negative time: the input may change on the other side of
* the edge)
* every loop vector is made here, before the first analysis, so it lives in the const plot
let lo = 0
let hi = 0
let mid = 0
let tchg = 0
let tat = 0
let qa = 0
let qend = 0
let tref = 0
let tckh = 0
let pass = 0
let nlast = 0
let worst_setup = -1
let worst_hold = -1
let worst_cq = 0
let errors = 0
let mode = 0
let newv = 0
let vd = 0
let reg = 0
let d_setup = -1
let d_hold = -1

* reg 0: the address register on CLK; reg 1: the data register on DCLK
while reg lt 2
let dir = 0
* dir 0: the datum rises (old 0, new 1); dir 1: it falls
while dir lt 2
  let newv = 1 - dir
  * ---- reference: D settled 1 ns before the edge
  alterparam va = $&dir
  alterparam vb = $&newv
  alterparam vc = $&newv
  alterparam ta = 2n
  alterparam tb = 10n
  reset
  tran 2p 5n 0 5p
  meas tran m_ck when v(ck)=v(half) rise=2
  let qsel = (1 - reg) * v(q) + reg * v(qd)
  if newv = 1
    meas tran m_q when qsel=v(half) rise=last
  else
    meas tran m_q when qsel=v(half) fall=last
  end
  let tckh = m_ck
  let tref = m_q - m_ck
  let vd = 2 * v(half)[0]
  destroy all
  if tref le 0
    echo "Error: the register did not take the datum with D settled 1 ns early"
    let errors = errors + 1
  end
  if reg = 0
    let worst_cq = max(worst_cq, tref)
  end
  let tat = tckh + 1.1 * tref
  * mode 0, setup: D changes once, to the new datum, MID before the edge
  * mode 1, hold: D takes the new datum at 2 ns and returns to the old one MID after the edge
  * a pass: Q past half supply on the new datum's side at 1.1 x the reference delay and at the end
  let mode = 0
  while mode lt 2
    let lo = -0.5e-9
    let hi = 1.0e-9
    while hi - lo gt 1e-12
      let mid = (lo + hi) / 2
      if mode = 0
        let tchg = 3e-9 - mid
        alterparam ta = $&tchg
        alterparam tb = 10n
        alterparam vc = $&newv
      else
        let tchg = 3e-9 + mid
        alterparam ta = 2n
        alterparam tb = $&tchg
        alterparam vc = $&dir
      end
      reset
      tran 2p 5n 0 5p
      let qsel = (1 - reg) * v(q) + reg * v(qd)
      meas tran m_qa find qsel at=$&tat
      let nlast = length(time) - 1
      let qa = m_qa
      let qend = qsel[nlast]
      destroy all
      if newv = 1
        let pass = (qa gt vd / 2) & (qend gt vd / 2)
      else
        let pass = (qa lt vd / 2) & (qend lt vd / 2)
      end
      if pass
        let hi = mid
      else
        let lo = mid
      end
    end
    if hi gt 0.99e-9
      echo "Error: no passing time found (register $&reg, direction $&dir, mode $&mode)"
      let errors = errors + 1
    end
    if lo lt -0.49e-9
      echo "Error: the bracket's low end passed (direction $&dir, mode $&mode)"
      let errors = errors + 1
    end
    if reg = 0
      if mode = 0
        let worst_setup = max(worst_setup, hi)
      else
        let worst_hold = max(worst_hold, hi)
      end
    else
      if mode = 0
        let d_setup = max(d_setup, hi)
      else
        let d_hold = max(d_hold, hi)
      end
    end
    let mode = mode + 1
  end
  let dir = dir + 1
end
let reg = reg + 1
end

if errors = 0
  let setup_ps = worst_setup * 1e12
  let hold_ps = worst_hold * 1e12
  let clk_to_q_ps = worst_cq * 1e12
  echo "setup_ps = $&setup_ps"
  echo "hold_ps = $&hold_ps"
  echo "clk_to_q_ps = $&clk_to_q_ps"
  let d_setup_ps = d_setup * 1e12
  let d_hold_ps = d_hold * 1e12
  echo "d_setup_ps = $&d_setup_ps"
  echo "d_hold_ps = $&d_hold_ps"
  let in_setup = max(setup_ps, d_setup_ps)
  let in_hold = max(hold_ps, d_hold_ps)
  echo "input_setup_ps = $&in_setup"
  echo "input_hold_ps = $&in_hold"
end
.endc
.end
