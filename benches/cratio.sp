* cratio: C_RBL / C_BL of the column pair (design review R3)
.param ibl = 10u
Vdd VDD 0 {vdd}
Vhi HI 0 {vdd-0.1}
Vlo LO 0 {vdd-0.6}
Vpre PREB 0 PWL(0 0 0.5n 0 0.6n {vdd})
XCP BL BLB RBL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PREB 0 0 0 Q SO SOB VDD 0 colpair
* the control's trip inverter sits on RBL in the macro: the control block itself, idle
* (CLK, CS and WE low), its outputs left on their own nets
XCTL 0 0 0 RBL CPREB CACCD CRWLEN CKILL CSAE CWEN VDD 0 control
Ib BL 0 PWL(0 0 1n 0 1.01n {ibl})
Ir RBL 0 PWL(0 0 1n 0 1.01n {ibl})
.control
set num_threads=1
* ---- C_BL AND C_RBL: colpair alone, every word line low, precharge off, sense amplifier reset: a
* 10 uA bench current discharges BL, and in a second run RBL, from vdd; the capacitance is I x dt /
* dV over the 0.1 to 0.6 V drop, where the bitline sits during a read.
save v(bl) v(rbl) v(hi) v(lo)
tran 10p 8n 0 20p
meas tran tb1 when v(bl)=v(hi) fall=1
meas tran tb2 when v(bl)=v(lo) fall=1
meas tran tr1 when v(rbl)=v(hi) fall=1
meas tran tr2 when v(rbl)=v(lo) fall=1
let cbl = 10e-6*(tb2-tb1)/0.5
let crbl = 10e-6*(tr2-tr1)/0.5
let ratio = crbl/cbl
let cblf = cbl*1e15
let crblf = crbl*1e15
echo "c_bl_ff = $&cblf"
echo "c_rbl_ff = $&crblf"
echo "c_ratio = $&ratio"
.endc
.end
