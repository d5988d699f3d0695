* olocomparator: the macro, core with bias and output latch
.include core.spice
.subckt olocomparator VDDA VSSA VDDD VSSD IBIAS CLK TEST COL RAMP TPA TPB Q QB
Xbias VDDA VSSA IBIAS NB PB NC PC bias
Xcore VDDA VSSA VDDD VSSD NB PB NC PC CLK TEST COL RAMP TPA TPB LP LN core
Xsr VDDD VSSD LP LN Q QB srlatch
* ESTIMATED WIRE LOADS
Cnb NB VSSA 10f
Cpb PB VDDA 10f
Cnc NC VSSA 10f
Cpc PC VDDA 10f
Clp LP VSSD 3f
Cln LN VSSD 3f
.ends olocomparator
