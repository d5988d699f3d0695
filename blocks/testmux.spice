* Gate on-resistance at ss_cold, 1.62 V -40 C (gate study on these sizes): 2.5 kOhm at 0.81 V, 34 kOhm at worst, 0.97 V.
* Test-pin off-state leakage at ff_hot, 1.98 V 85 C (testleak bench, schematic): 0.30 nA at worst, either TEST state.
.subckt testmux VDDD VSSD TEST COL RAMP TPA TPB INP INN
* TEST INVERTER
XMIN TESTB TEST VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ drives 18 um2 of gate on TESTB; TEST moves only in reset
XMIP TESTB TEST VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 nf=1 $ twice the NMOS width for equal edges; L=0.25 for ff_hot leakage
* NORMAL PATH
XMGN1 INP TESTB COL VSSD sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 $ lvt: a tenth of the resistance of nfet_01v8 at mid-rail at ss_cold; 6 um sets 2.5 kOhm there and leaks 0.23 nA at ff_hot; drain on INP for the smaller diffusion
XMGP1 INP TEST COL VDDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=24 $ carries from 1 V up, where the NMOS stops; lvt leaks 0.4 uA/um at ff_hot; 1 um fingers give most conduction per leakage
XMGN2 INN TESTB RAMP VSSD sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 $ matched to the COL gate
XMGP2 INN TEST RAMP VDDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=24 $ matched to the COL gate
* TEST PATH
XMGN3 INP TEST TPA VSSD sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 $ same as the normal path so test mode sees its offset
XMGP3 INP TESTB TPA VDDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=24 $ same as the normal path
XMGN4 INN TEST TPB VSSD sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 $ same as the normal path
XMGP4 INN TESTB TPB VDDD sky130_fd_pr__pfet_01v8 W=24 L=0.25 nf=24 $ same as the normal path
.ends
