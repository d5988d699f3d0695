* INVERTER AND NAND2
.subckt inverter_nand VDD VSS A B C Y Z
* INVERTER
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ min size, one gate load
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=2 $ twice the NMOS for a mid-rail trip
* NAND2
* stack of two, pull-ups in parallel
XMN2 Z B mid VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 $ low VT, upper device sees body effect
XMN3 mid C VSS VSS sky130_fd_pr__nfet_01v8
+ W=0.84 L=0.15 nf=1 $ stacked, twice the inverter
XMP2 Z B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 $ one pull-up on at a time
XMP3 Z C VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 mult=2 $ same strength, split
* WIRE LOADS
Cwy Y VSS 2.5f $ estimated wiring of the inverter's output
Cwz Z VSS 0.8f $ estimated wiring of the NAND's output
.ends inverter_nand
