* testleak: off-state leakage of each test pin with the clock low, in both TEST states, pins and inputs at opposite rails
.include conditions.inc
.param vdd=1.8
.param tst=0 side=1

* CLOCK HELD LOW; TEST FROM THE PARAMETER, ONE STATE A RUN
vclk clks 0 0
vtest tests 0 {tst * vdd}

* PINS: SIDE 1 PUTS TPA AT 0 V AGAINST COL AT VDD, AND TPB AT VDD AGAINST RAMP AT 0 V; SIDE -1 SWAPS THE RAILS
vcol cols 0 {vdd * (1 + side) / 2}
vramp ramps 0 {vdd * (1 - side) / 2}
vtpa tpas 0 {vdd * (1 - side) / 2}
vtpb tpbs 0 {vdd * (1 + side) / 2}

* POWER-UP: THE SR LATCH STARTS IN ONE OF ITS TWO STATES, AS IN THE FUNCTION BENCH
.ic v(q)=0 v(qb)={vdd}

.control
* ONE RUN A TEST STATE AND SIDE; CURRENT INTO EACH PIN IN NA, AVERAGED FROM 1 US TO 2 US, LONG AFTER THE 20 NS
* OF THE 20 KOHM AND 1 PF
set ok = 1
foreach t 0 1
  set worsta = 0
  set worstb = 0
  foreach s 1 -1
    alterparam tst = $t
    alterparam side = $s
    reset
    save i(vtpa) i(vtpb)
    tran 2n 2u 0 5n
    let tend = time[length(time) - 1]
    if tend < 1.999e-6
      echo "Error: the run for TEST=$t side $s stopped at $&tend s"
      set ok = 0
    end
    linearize i(vtpa) i(vtpb)
    let win = time ge 1u
    let ina = -1e9 * i(vtpa)
    let inb = -1e9 * i(vtpb)
    let la = abs(mean(ina * win) / mean(win))
    let lb = abs(mean(inb * win) / mean(win))
    if la > $worsta
      set worsta = "$&la"
    end
    if lb > $worstb
      set worstb = "$&lb"
    end
    destroy all
  end
  if $t > 0
    set a1 = "$worsta"
    set b1 = "$worstb"
  else
    set a0 = "$worsta"
    set b0 = "$worstb"
  end
end
let tpa_test0_na = $a0
let tpb_test0_na = $b0
let tpa_test1_na = $a1
let tpb_test1_na = $b1
let leak_na = tpa_test0_na
let leak_na = leak_na + (tpb_test0_na - leak_na) * (tpb_test0_na gt leak_na)
let leak_na = leak_na + (tpa_test1_na - leak_na) * (tpa_test1_na gt leak_na)
let leak_na = leak_na + (tpb_test1_na - leak_na) * (tpb_test1_na gt leak_na)
if $ok > 0
  print tpa_test0_na tpb_test0_na tpa_test1_na tpb_test1_na leak_na
end
.endc
.end
