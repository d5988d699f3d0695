# olocomparator datasheet

olocomparator is a clocked comparator for the column-parallel single-slope ADC of a low-power image sensor, on SKY130's 1.8 V devices. A complementary preamplifier (NMOS and PMOS input pairs, folded into the latch by current mirrors) drives a cross-coupled latch with PMOS reset. Adaptive power control turns the preamplifier on at the rising clock edge and off as soon as one of the latch's two split detectors fires, so the preamplifier conducts for a few nanoseconds of each 100 ns cycle. An SR latch holds the decision through reset, and a test mux lets a tester take the comparator's inputs from two shared analog pins.

Every figure here comes from the schematic netlists, simulated in ngspice by `signoff run signoff/olocomparator.toml` before the core was drawn; the run's table is spec/table.md.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | preamplifier and bias, 1.62 to 1.98 V |
| VDDD, VSSD | supply | latch, detectors, APC logic, SR latch and mux drive, same voltage as VDDA |
| IBIAS | input | 0.5 uA sourced into the pin, returned through VSSA |
| CLK | input | decision clock, 10 MHz; high evaluates, low resets |
| TEST | input | 0 compares COL with RAMP, 1 compares TPA with TPB; change it only while CLK is low |
| COL, RAMP | input | column voltage and shared ramp, 50 mV to VDD - 50 mV |
| TPA, TPB | input | test pins shared by every column |
| Q, QB | output | decision, Q = 1 when the selected first input is above the second; held while CLK is low |

## One cycle

CLK rises and EN follows within 0.5 ns, turning on the tails, the fold mirrors' outputs and the latch sinks. The latch is held in reset for about 5 ns more (typical corner), so the fold lines reach the new input before the latch nodes are released. The folded currents then pull OP and ON down together while their difference grows, the cross-coupled PMOS regenerate, and the first node to fall below its detector's threshold sets LP or LN low. That ends EN, turns on the latch's NMOS foot and sets the SR latch. When CLK falls the reset returns after the same delay, and Q holds.

## Test mode

With TEST high, INP and INN come from TPA and TPB through the same transmission gates as the normal path, so a tester sweeping TPA - TPB across the trip point measures every column's offset and noise from the count of high decisions.

## Curves

Both plots come from `make plots` (`signoff sim` at tt on the schematic netlists). The first shows a ramp crossing of the function bench: Q falls at the first rising edge after RAMP passes COL, and the ticks on COL and RAMP are the kickback at each clock edge. The second shows the preamplifier's differential output current at 1 mV against common mode: the PMOS pair alone below about 0.35 V, both pairs from 0.5 to 1.3 V, the NMOS pair alone at the top.

![Ramp crossing](function_crossing.png)

![Handover](handover.png)

## Results

See the table in the README. Rows that are not met stand in signoff/pending with their figures and reasons.
