* Revision 3 bias cell, a first cut on the schematic. NB from a two-unit diode (two W 0.42 L 3.1 units in series, the
* preamplifier's sink unit) on IBIAS, so that each sink and NMOS tail unit carries about twice IBIAS. PB and PC as in
* revision 2, their stacks retuned for the W 1.2 L 2.4 source unit (1.6 uA at tt). NC from its own branch: a copy of
* the PB branch's current (about 11 nA at tt) into a long NMOS diode stack at a higher current density than the NB
* diode, so NC sits above NB by more than the sinks' Vov and moves with it.
* Operating point (held-preamp deck, tt, first cut): NB 0.82 V, NC 1.00 V, PB 0.52 V, PC 0.89 V. Sink margin over
* Vdsat with thirteen sink units 137 / 73 / 44 mV at cm 0 / 0.5 / 1 (delay bench, tt, 2026-12-26), short of the 100 mV
* asked above cm = 0.5; 11 to 88 mV at ff_hot and 30 to 104 mV at ss_cold with fifteen units.
* Hold capacitors 10 pF in all (NB 4.1, NC 1.7, PB 2.5, PC 1.7 pF), each in 10 um x 10 um units. Steps at switch-on
* at ff_hot: NB 7.8, PB 7.0, NC 12.0, PC 7.7 mV at most over 11 cm (delay bench, 2026-12-26): NC misses the 10 mV the
* cell is held to since the latch-side switches went back to the cascodes' drain side; a third NC unit brought it to
* 8.8 mV but raised the offset sigma at cm 0.5 to 1 (doc/failures.md) and was taken out. At tt, bias-line steps at
* switch-on 7.0 to 7.2 mV (NB), 6.5 to 6.7 (PB), 1.9 to 3.4 (NC), 5.5 to 5.9 (PC) (delay bench, tt, cm 0, 0.5, 1,
* 2026-12-26). With 3.3 pF on NB and 2.5 on NC, NB stepped 10.2 to 10.5 mV at ff_hot (delay bench, 2026-12-26). Standing VDDA current 31 nA (preamp_current bench, ss_cold, 2026-12-26, first
* cut). Every unit size ran through an operating point in both of the kit's ngspice libraries at the four corners.
.subckt bias VDDA VSSA IBIAS NB PB NC PC
* IBIAS DIODE
XMNB0 IBIAS IBIAS NBS1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ two in series as the NB diode: each single unit on NB then carries about twice IBIAS
XMNB1 NBS1 IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.1 nf=1 $ stack of XMNB0
XMNR NB VDDA IBIAS VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 $ always on, keeps the sinks' kick off the pin
* HOLD CAPACITORS, 10 UM X 10 UM UNITS OF ABOUT 0.83 PF
XMCNB0 VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 $ 5 units, about 4.1 pF on NB: the sinks' and tail's switch-on step is the largest, 10.5 mV at ff_hot with 4
XMCNB1 VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 $ unit of XMCNB0
XMCNB2 VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 $ unit of XMCNB0
XMCNB3 VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 $ unit of XMCNB0
XMCNB4 VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 $ unit of XMCNB0
XMCNC0 VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 $ 2 units, about 1.7 pF on NC: NC steps 12.0 mV at ff_hot with the latch-side switches on the drain side, over the 10 mV aimed at, but a third unit raised the offset sigma at cm 0.5 to 1 (doc/failures.md)
XMCNC1 VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 $ unit of XMCNC0
XMCPB0 VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1 $ 3 units, about 2.5 pF on PB; lvt stays inverted at ss_cold
XMCPB1 VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1 $ unit of XMCPB0
XMCPB2 VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1 $ unit of XMCPB0
XMCPC0 VDDA PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1 $ 2 units, about 1.7 pF on PC; lvt stays inverted at ss_cold
XMCPC1 VDDA PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1 $ unit of XMCPC0
* PB BRANCH
XMNP0 PB NB PBN1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ 28 in series take about 11 nA from NB at tt
XMNP1 PBN1 NB PBN2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP2 PBN2 NB PBN3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP3 PBN3 NB PBN4 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP4 PBN4 NB PBN5 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP5 PBN5 NB PBN6 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP6 PBN6 NB PBN7 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP7 PBN7 NB PBN8 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP8 PBN8 NB PBN9 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP9 PBN9 NB PBN10 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP10 PBN10 NB PBN11 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP11 PBN11 NB PBN12 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP12 PBN12 NB PBN13 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP13 PBN13 NB PBN14 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP14 PBN14 NB PBN15 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP15 PBN15 NB PBN16 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP16 PBN16 NB PBN17 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP17 PBN17 NB PBN18 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP18 PBN18 NB PBN19 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP19 PBN19 NB PBN20 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP20 PBN20 NB PBN21 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP21 PBN21 NB PBN22 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP22 PBN22 NB PBN23 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP23 PBN23 NB PBN24 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP24 PBN24 NB PBN25 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP25 PBN25 NB PBN26 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP26 PBN26 NB PBN27 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP27 PBN27 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMPP0 PB PB PBP1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ 14 in series set a source unit (W 1.2, L 2.4) to about 1.6 uA at tt
XMPP1 PBP1 PB PBP2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP2 PBP2 PB PBP3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP3 PBP3 PB PBP4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP4 PBP4 PB PBP5 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP5 PBP5 PB PBP6 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP6 PBP6 PB PBP7 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP7 PBP7 PB PBP8 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP8 PBP8 PB PBP9 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP9 PBP9 PB PBP10 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP10 PBP10 PB PBP11 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP11 PBP11 PB PBP12 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP12 PBP12 PB PBP13 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP13 PBP13 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
* PC BRANCH
XMNQ0 PC NB PCN1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ 40 in series take a few nA from NB
XMNQ1 PCN1 NB PCN2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ2 PCN2 NB PCN3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ3 PCN3 NB PCN4 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ4 PCN4 NB PCN5 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ5 PCN5 NB PCN6 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ6 PCN6 NB PCN7 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ7 PCN7 NB PCN8 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ8 PCN8 NB PCN9 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ9 PCN9 NB PCN10 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ10 PCN10 NB PCN11 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ11 PCN11 NB PCN12 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ12 PCN12 NB PCN13 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ13 PCN13 NB PCN14 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ14 PCN14 NB PCN15 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ15 PCN15 NB PCN16 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ16 PCN16 NB PCN17 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ17 PCN17 NB PCN18 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ18 PCN18 NB PCN19 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ19 PCN19 NB PCN20 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ20 PCN20 NB PCN21 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ21 PCN21 NB PCN22 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ22 PCN22 NB PCN23 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ23 PCN23 NB PCN24 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ24 PCN24 NB PCN25 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ25 PCN25 NB PCN26 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ26 PCN26 NB PCN27 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ27 PCN27 NB PCN28 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ28 PCN28 NB PCN29 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ29 PCN29 NB PCN30 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ30 PCN30 NB PCN31 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ31 PCN31 NB PCN32 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ32 PCN32 NB PCN33 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ33 PCN33 NB PCN34 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ34 PCN34 NB PCN35 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ35 PCN35 NB PCN36 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ36 PCN36 NB PCN37 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ37 PCN37 NB PCN38 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ38 PCN38 NB PCN39 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ39 PCN39 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMPQ PC PC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 $ sets VDDA - PC to the source's Vsd plus the cascode's Vsg
* NC BRANCH
XMPN0 NC PB NCP1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ 14 in series on PB, a copy of the PB branch current
XMPN1 NCP1 PB NCP2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN2 NCP2 PB NCP3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN3 NCP3 PB NCP4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN4 NCP4 PB NCP5 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN5 NCP5 PB NCP6 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN6 NCP6 PB NCP7 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN7 NCP7 PB NCP8 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN8 NCP8 PB NCP9 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN9 NCP9 PB NCP10 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN10 NCP10 PB NCP11 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN11 NCP11 PB NCP12 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN12 NCP12 PB NCP13 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMPN13 NCP13 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPN0
XMNN0 NC NC NCN1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ 50 in series as one diode at a higher current density than the NB diode, so NC sits above NB by more than the sinks Vov
XMNN1 NCN1 NC NCN2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN2 NCN2 NC NCN3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN3 NCN3 NC NCN4 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN4 NCN4 NC NCN5 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN5 NCN5 NC NCN6 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN6 NCN6 NC NCN7 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN7 NCN7 NC NCN8 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN8 NCN8 NC NCN9 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN9 NCN9 NC NCN10 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN10 NCN10 NC NCN11 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN11 NCN11 NC NCN12 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN12 NCN12 NC NCN13 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN13 NCN13 NC NCN14 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN14 NCN14 NC NCN15 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN15 NCN15 NC NCN16 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN16 NCN16 NC NCN17 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN17 NCN17 NC NCN18 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN18 NCN18 NC NCN19 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN19 NCN19 NC NCN20 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN20 NCN20 NC NCN21 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN21 NCN21 NC NCN22 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN22 NCN22 NC NCN23 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN23 NCN23 NC NCN24 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN24 NCN24 NC NCN25 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN25 NCN25 NC NCN26 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN26 NCN26 NC NCN27 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN27 NCN27 NC NCN28 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN28 NCN28 NC NCN29 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN29 NCN29 NC NCN30 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN30 NCN30 NC NCN31 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN31 NCN31 NC NCN32 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN32 NCN32 NC NCN33 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN33 NCN33 NC NCN34 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN34 NCN34 NC NCN35 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN35 NCN35 NC NCN36 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN36 NCN36 NC NCN37 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN37 NCN37 NC NCN38 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN38 NCN38 NC NCN39 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN39 NCN39 NC NCN40 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN40 NCN40 NC NCN41 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN41 NCN41 NC NCN42 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN42 NCN42 NC NCN43 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN43 NCN43 NC NCN44 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN44 NCN44 NC NCN45 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN45 NCN45 NC NCN46 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN46 NCN46 NC NCN47 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN47 NCN47 NC NCN48 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN48 NCN48 NC NCN49 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
XMNN49 NCN49 NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 nf=1 $ stack of XMNN0
.ends
