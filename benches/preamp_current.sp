* preamp_current: supply current of the preamplifier after the split, at three common modes
.include conditions.inc
.param vdd=1.8 cm=0
.param vcm={0.05 + cm * (vdd - 0.1)}
.param low={vcm < vdd / 2}
.param d1=1m d2=-1m d3=100m d4=-100m
.param p1={low ? vcm + max(d1, 0) : vcm - max(-d1, 0)} n1={low ? vcm + max(-d1, 0) : vcm - max(d1, 0)}
.param p2={low ? vcm + max(d2, 0) : vcm - max(-d2, 0)} n2={low ? vcm + max(-d2, 0) : vcm - max(d2, 0)}
.param p3={low ? vcm + max(d3, 0) : vcm - max(-d3, 0)} n3={low ? vcm + max(-d3, 0) : vcm - max(d3, 0)}
.param p4={low ? vcm + max(d4, 0) : vcm - max(-d4, 0)} n4={low ? vcm + max(-d4, 0) : vcm - max(d4, 0)}

* CLOCK: FOUR DECISIONS
vclk clks 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n 4)
vtest tests 0 0

* INPUTS: +1 MV, -1 MV, +100 MV, -100 MV, THE LOWER PIN AT VCM NEAR VSS, THE HIGHER NEAR VDD
vcol cols 0 pwl(0 {p1} 165n {p1} 166n {p2} 265n {p2} 266n {p3} 365n {p3} 366n {p4})
vramp ramps 0 pwl(0 {n1} 165n {n1} 166n {n2} 265n {n2} 266n {n3} 365n {n3} 366n {n4})
vtpa tpas 0 {vcm}
vtpb tpbs 0 {vcm}

.control
set wr_singlescale
set wr_vecnames
set standing_worst = 0
set eval_at_worst = 0
set standing_pct_worst = 0
foreach position 0 0.5 1
  set record = preamp_cm{$position}.dat
  alterparam cm = $position
  reset
  tran 0.1n 500n 0 1n
  let clk = v(clk)
  let en = v(xdut.xcore.en)
  let op = v(xdut.xcore.op)
  let on = v(xdut.xcore.on)
  let i_vdda = -i(vdda)
  let i_vssa = i(vssa)
  let i_ibias = -i(vbias)
  wrdata $record clk en op on i_vdda i_vssa i_ibias

* STANDING VDDA CURRENT WITH THE CLOCK LOW AGAINST THE VDDA EVALUATION CURRENT OF THE FIRST DECISION
  meas tran standing avg i_vdda from=70n to=95n
  meas tran evaluation avg i_vdda from=103n to=104n
  let pct = 100 * standing / evaluation
  if pct > $standing_pct_worst
    set standing_pct_worst = "$&pct"
    let sna = 1e9 * standing
    let eua = 1e6 * evaluation
    set standing_worst = "$&sna"
    set eval_at_worst = "$&eua"
  end
  destroy all
end
let standing_na = $standing_worst
let evaluation_ua = $eval_at_worst
let standing_pct = $standing_pct_worst
print standing_na evaluation_ua standing_pct
.endc
.end
