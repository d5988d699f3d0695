* Trip-point conditions: a first decision at 10 ns, a full-scale history decision at 60 ns, the measured one
* at 400 ns.
.include conditions.inc
.param vcm={0.05 + cm * (vdd - 0.1)}
.param vd=0 hist=1
.param low={vcm < vdd / 2}
.param histp={hist > 0 ? (low ? vdd - 0.05 : vcm) : (low ? vcm : 0.05)}
.param histn={hist > 0 ? (low ? vcm : 0.05) : (low ? vdd - 0.05 : vcm)}

* CLOCK: A DECISION AT 10 NS THAT STARTS THE CIRCUIT FROM ITS CLOCKED STATE RATHER THAN THE OPERATING
* POINT (the drawn core's first decision from the operating point can go either way), THE HISTORY
* DECISION AT 60 NS, THE MEASURED ONE AT 400 NS
vclk clks 0 pwl(0 0 10n 0 10.5n {vdd} 40n {vdd} 40.5n 0 60n 0 60.5n {vdd} 110n {vdd} 110.5n 0
+ 400n 0 400.5n {vdd} 450n {vdd} 450.5n 0)
vtest tests 0 0

* INPUTS: FULL-SCALE HISTORY, THEN VCM + VD AGAINST VCM, SETTLED OVER 14 TIME CONSTANTS
vcol cols 0 pwl(0 {histp} 125n {histp} 126n {vcm + vd})
vramp ramps 0 pwl(0 {histn} 125n {histn} 126n {vcm})
vtpa tpas 0 {0.05 + cm * (vdd - 0.1)}
vtpb tpbs 0 {0.05 + cm * (vdd - 0.1)}
