# Crossings

The specification's ranges (1.62 to 1.98 V, -40 to 85 C, slow to fast devices) allow corners that the four signed-off ones do not reach. Each block's shortest bench was run once at those crossings, outside CI, with `make crossings` (`signoff sim crossings/olocomparator.toml handover idle preamp_current testleak`), on the schematic netlists with estimated wire loads and the five-stage reset chain, on 2026-12-25. They were not rerun with the drawn core or the three-stage chain. The configuration adds six corners to the signed-off four.

| corner | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ss_cold (signed off) | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | low |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |
| ff_rc_high | ff | 1.98 V | 85 C | high |
| ss_rc_low | ss | 1.62 V | -40 C | low |

The benches cover the blocks as follows: handover holds the bias and the preamplifier in evaluation, idle clocks the whole macro five times and then holds CLK low, preamp_current makes four decisions (+-1 mV and +-100 mV) at cm 0, 0.5 and 1 through the whole macro, and testleak holds the test mux in both TEST states.

## Results

| corner | idle (nA) | testleak (nA) | preamp_off (%) | EN after split (ns) | standing bias (%) | handover, least/greatest |
|---|---|---|---|---|---|---|
| ss_cold | 16.3 | 0.005 | 15.7 | 0.94 | 0.14 | 0.44 |
| ff_hot_low | 21.8 | 0.269 | 12.9 | 0.51 | 0.23 | 0.46 |
| ff_cold_high | 20.6 | 0.009 | 7.2 | 0.37 | 0.24 | 0.48 |
| sf | 20.8 | 0.023 | 9.5 | 0.52 | 0.16 | 0.48 |
| fs | 16.6 | 0.009 | 12.1 | 0.46 | 0.23 | 0.39 |
| ff_rc_high | 21.8 | 0.299 | 10.3 | 0.32 | 0.24 | 0.46 |
| ss_rc_low | 16.3 | 0.005 | 15.7 | 0.94 | 0.14 | 0.44 |

Every block kept working at every crossing: all decisions of preamp_current came out right, with EN falling after the split, and the idle and testleak rows hold there too. The preamplifier's off-current misses its limit at every crossing, as it does at the signed-off corners (signoff/pending). The least handover current is lowest at fs (0.39 of the greatest, near cm = 0.21 V). The greatest is where both pairs conduct, so this ratio is not the one the plan bounds, which is against one pair alone (see below). The delay row was not run at the crossings, so no crossing is known to be the slowest.

The passives crossings give the same figures as their signed-off neighbours (ff_rc_high as ff_hot, ss_rc_low as ss_cold), because the macro holds no kit resistor or capacitor: its capacitors are MOS devices, which follow the device corner. No crossing case was added as a row.

## Handover against one pair

The handover bench was changed afterwards to hold its least differential current against the one-pair value, the smaller of the two at the ends of the input range, where one pair alone conducts. It was run again at all ten corners on the schematic netlists with the smaller input pairs and tails that meet the kickback row (`signoff sim crossings/olocomparator.toml handover`, 2026-12-25). The least current was 0.97 to 1.00 of the one-pair value at every corner, lowest at ss_cold and ss_rc_low (18.8 against 19.3 nA at 1 mV, near cm = 0.33 V). It lies next to the PMOS pair's end of the range at every corner, with no dip where the pairs hand over.

The table above was run with the earlier, larger input pairs and tails. Idle, testleak and preamp_off were not run again at the crossings after the pairs and tails were reduced; at the four signed-off corners the CI run gives idle 18.3 nA and preamp_off 3.0 to 6.2 % with the smaller ones.
