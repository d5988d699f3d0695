* From power-up, PB takes 1.5 ms to come within 10 mV, slewed by its 7 nA branch (supply-ramp study of this block at
* tt and ss_cold); NB 30 to 34 us, PC 0.3 ms. Standing VDDA current 12 to 16 nA (preamp_current bench).
.subckt bias VDDA VSSA IBIAS NB PB NC PC
* IBIAS DIODE AND FILTERS
XMNB IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ one unit of the tails and sinks at the 0.5 uA bench current
XMNR NB VDDA IBIAS VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 $ always on, keeps the sinks' kick off the pin
XMNRC NC VDDA IBIAS VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 $ NC = NB, apart so the cascodes' kick stays off NB
* HOLD CAPACITORS
XMCNB VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=220 L=12 nf=1 $ about 18 pF holds NB's step at switch-on under 10 mV
XMCNC VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=80 L=12 nf=1 $ about 7 pF for NC's step
XMCPB VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=100 L=12 nf=1 $ about 9 pF for PB's step; lvt stays inverted at ss_cold
XMCPC VDDA PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=40 L=12 nf=1 $ about 3.6 pF for PC's step
* PB BRANCH
XMNP0 PB NB PBN1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ ten in series take about 7 nA from NB
XMNP1 PBN1 NB PBN2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP2 PBN2 NB PBN3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP3 PBN3 NB PBN4 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP4 PBN4 NB PBN5 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP5 PBN5 NB PBN6 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP6 PBN6 NB PBN7 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP7 PBN7 NB PBN8 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP8 PBN8 NB PBN9 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMNP9 PBN9 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNP0
XMPP0 PBP1 PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ fourteen in series set a source unit to 0.5 uA
XMPP1 PBP2 PB PBP1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP2 PBP3 PB PBP2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP3 PBP4 PB PBP3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP4 PBP5 PB PBP4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP5 PBP6 PB PBP5 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP6 PBP7 PB PBP6 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP7 PBP8 PB PBP7 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP8 PBP9 PB PBP8 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP9 PBP10 PB PBP9 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP10 PBP11 PB PBP10 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP11 PBP12 PB PBP11 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP12 PBP13 PB PBP12 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
XMPP13 PB PB PBP13 VDDA sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 $ stack of XMPP0
* PC BRANCH
XMNQ0 PC NB PCN1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ ten in series take about 7 nA from NB
XMNQ1 PCN1 NB PCN2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ2 PCN2 NB PCN3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ3 PCN3 NB PCN4 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ4 PCN4 NB PCN5 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ5 PCN5 NB PCN6 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ6 PCN6 NB PCN7 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ7 PCN7 NB PCN8 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ8 PCN8 NB PCN9 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMNQ9 PCN9 NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 $ stack of XMNQ0
XMPQ PC PC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 $ sets VDDA - PC to the source's Vsd plus the cascode's Vsg
.ends
