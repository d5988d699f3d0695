.subckt bias VDDA VSSA IBIAS NB PB NC PC
* IBIAS DIODE AND FILTERS
XMNB IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 $ one unit of the tails and sinks at the 0.5 uA bench current
XMNR NB VDDA IBIAS VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 $ always on, keeps the sinks' kick off the pin
XMNRC NC VDDA IBIAS VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 $ NC = NB, apart so the cascodes' kick stays off NB
* HOLD CAPACITORS
XMCNBA VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ eighteen units of about 0.8 pF hold NB's step at switch-on under 10 mV
XMCNBB VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBC VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBD VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBE VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBF VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBG VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBH VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBI VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBJ VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBK VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBL VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBM VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBN VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBO VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBP VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBQ VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNBR VSSA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNBA
XMCNCA VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ eight units of about 0.8 pF for NC's step
XMCNCB VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNCA
XMCNCC VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNCA
XMCNCD VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNCA
XMCNCE VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNCA
XMCNCF VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNCA
XMCNCG VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNCA
XMCNCH VSSA NC VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 $ unit of XMCNCA
XMCPBA VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ ten lvt units of about 0.9 pF for PB's step; lvt stays inverted at ss_cold
XMCPBB VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPBA
XMCPBC VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPBA
XMCPBD VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPBA
XMCPBE VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPBA
XMCPBF VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPBA
XMCPBG VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPBA
XMCPBH VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPBA
XMCPBI VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPBA
XMCPBJ VDDA PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPBA
XMCPCA VDDA PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ four lvt units of about 0.9 pF for PC's step
XMCPCB VDDA PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPCA
XMCPCC VDDA PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPCA
XMCPCD VDDA PC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=12 nf=1 $ unit of XMCPCA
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
