# olocomparator datasheet

olocomparator is a clocked comparator for the column-parallel single-slope ADC of a low-power image sensor, on SKY130's 1.8 V devices. A complementary preamplifier sums the currents of an NMOS and a PMOS input pair in a folded cascode and pulls the two nodes of a cross-coupled latch with PMOS reset. Adaptive power control turns the preamplifier on at the rising clock edge and off as soon as one of the latch's two split detectors fires, so the preamplifier conducts for a few nanoseconds of each 100 ns cycle. An SR latch holds the decision through reset, and a test mux lets a tester take the comparator's inputs from two shared analog pins.

Unless a paragraph names another run, every figure here comes from the CI run of 2026-12-26, with the drawn core (test mux, preamplifier, latch and power control) as extracted and the bias cell and SR latch from their schematics, simulated in ngspice. The results table is the README's.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | preamplifier and bias, 1.62 to 1.98 V |
| VDDD, VSSD | supply | latch, detectors, APC logic, SR latch and mux drive, same voltage as VDDA |
| IBIAS | input | 0.5 uA sourced into the pin, returned through VSSA |
| CLK | input | decision clock, 10 MHz; high evaluates, low resets |
| TEST | input | 0 compares COL with RAMP, 1 compares TPA with TPB; change it only while CLK is low |
| COL, RAMP | input | column voltage and shared ramp, 50 mV to VDD - 50 mV |
| TPA, TPB | input | test pins shared by every column; each leaks at most 0.30 nA at ff_hot in either TEST state |
| Q, QB | output | decision, Q = 1 when the selected first input is above the second; held while CLK is low |

## One cycle

CLK rises and EN follows within about 0.5 ns, turning on the pairs' tails and joining the folded cascodes to the summing nodes and the latch nodes. The sources and sinks are never switched. While EN is low they hold the fold nodes at VDDA and the summing nodes at VSSA, so every cycle starts from the same state; on the schematic the last decision was not remembered (0.054 mV at worst between the trip points after a high and a low full-scale decision), while the drawn core remembers up to 1.16 mV. The latch stays in reset for 1.1 ns (ff_hot) to 2.3 ns (ss_hot) after EN while the summing nodes settle. The folded currents then pull OP and ON down together while their difference grows, the cross-coupled PMOS regenerate, and the latch's NMOS foot opens on the split or on a delayed phase four inverters after the reset release, whichever comes first; that phase comes two inverters after the reset release. The first node to fall below its detector's threshold sets LP or LN low, which ends EN and sets the SR latch. When CLK falls, the reset returns and Q holds.

## Bias

The bench current on IBIAS sets NB through one unit of the sinks; NC is NB through its own filter, since the wide lvt NMOS cascodes leave the sinks in saturation with their gate on NB. PB and PC come from branches of about 7 nA each, ten-device stacks on NB, so the standing VDDA current is 12 to 16 nA, 0.13 to 0.24 % of the VDDA evaluation current with one pair on. Each line carries a hold capacitor (18, 7, 9 and 3.6 pF on NB, NC, PB and PC) against the channel charge of the switched devices. From power-up PB takes 1.5 ms to come within 10 mV, so the clock must stay low that long.

## Test mode

With TEST high, INP and INN come from TPA and TPB through the same transmission gates as the normal path, so a tester sweeping TPA - TPB across the trip point measures every column's offset and noise from the count of high decisions.

## Curves

Both plots come from `make plots` (`signoff sim` at tt on the schematic netlists, 2026-12-25). The first shows a ramp crossing of the function bench: Q falls at the first rising edge after RAMP passes COL, and the ticks on COL and RAMP are the kickback at each clock edge. The second shows the preamplifier's differential output current at 1 mV against common mode: 16 nA with the PMOS pair alone below about 0.3 V, 36 nA with both pairs from 0.6 to 1.05 V, and 23 nA with the NMOS pair alone above 1.55 V.

![Ramp crossing](function_crossing.png)

![Handover](handover.png)

## Known limits

On the drawn core the average power (18.5 uW at tt), the preamplifier's off-current, the offset sigma, the memory between decisions and the whole-circuit function miss the specification's limits. The function misses on one decision: the first after a 50 us clock stop, which at tt goes wrong at 15 mV, since the pairs' common sources drift while the clock is low and step unequally into the two sides when it rises. A user who stops the clock should discard the first decision after a restart. The drawn core also holds a systematic offset of 1.7 to 11 mV over the corners and common modes (nominal devices, trip point after 340 ns of clock-low), the same in every column. Their figures and causes are in signoff/pending and doc/failures.md.
