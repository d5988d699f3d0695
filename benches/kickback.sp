* kickback: peak excursion of either input pin from its source, DC inputs 5 mV about vcm
.include conditions.inc
.param vdd=1.8 vcm=0.9
.param side=1

* CLOCK: TEN DECISIONS FROM 100 NS; THE FIRST IS LEFT OUT
vclk clks 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n 10)
vtest tests 0 0

* INPUTS: DC, COL ABOVE RAMP; THE SECOND RUN SWAPS THE SIGN
vcol cols 0 {vcm + side * 0.005}
vramp ramps 0 {vcm - side * 0.005}
vtpa tpas 0 {vcm}
vtpb tpbs 0 {vcm}

.control
save v(clk) v(col) v(cols) v(ramp) v(ramps) v(xdut.xcore.xpre.sp) v(xdut.xcore.xpre.sn)
set wr_singlescale
set wr_vecnames
* ONE RUN A SIGN, EACH WITH CONSTANT INPUTS, SO NO INPUT STEP SETTLES IN THE WINDOWS
set pall = 0
set pedge = 0
set psplit = 0
set pstep = 0
set nstep = 0
foreach s 1 -1
  alterparam side = $s
  reset
  tran 0.5n 1.1u 0 5n
  let t = time
  let ph = t - 100n * floor(t / 100n)
  let win = t ge 200n
  let edge = win * (ph lt 3n)
  let split = win * (ph ge 3n) * (ph lt 50n)
* EACH PIN'S EXCURSION FROM ITS SOURCE, RECORDED FOR THE DATASHEET
  set record = kickback{$s}.dat
  let clk = v(clk)
  let col_mv = 1000 * (v(col) - v(cols))
  let ramp_mv = 1000 * (v(ramp) - v(ramps))
  wrdata $record clk col_mv ramp_mv
  let k = 1000 * abs(v(col) - v(cols))
  let kr = 1000 * abs(v(ramp) - v(ramps))
  * LARGER OF THE TWO PINS
  let k = k + (kr - k) * (kr gt k)
  let pk = vecmax(k * win)
  let pe = vecmax(k * edge)
  let ps = vecmax(k * split)
  if pk > $pall
    set pall = "$&pk"
  end
  if pe > $pedge
    set pedge = "$&pe"
  end
  if ps > $psplit
    set psplit = "$&ps"
  end

* EACH PAIR'S COMMON-SOURCE STEP AT THE LAST RISING EDGE
  meas tran sp0 find v(xdut.xcore.xpre.sp) at=999.5n
  meas tran sp1 find v(xdut.xcore.xpre.sp) at=1003n
  meas tran sn0 find v(xdut.xcore.xpre.sn) at=999.5n
  meas tran sn1 find v(xdut.xcore.xpre.sn) at=1003n
  let dsp = 1000 * abs(sp1 - sp0)
  let dsn = 1000 * abs(sn1 - sn0)
  if dsp > $pstep
    set pstep = "$&dsp"
  end
  if dsn > $nstep
    set nstep = "$&dsn"
  end
  destroy all
end
let peak_mv = $pall
let peak_edge_mv = $pedge
let peak_split_mv = $psplit
let step_sp_mv = $pstep
let step_sn_mv = $nstep
print peak_mv peak_edge_mv peak_split_mv step_sp_mv step_sn_mv
.endc
.end
