* Per-bit write virtual ground
.subckt wvg_switch WVG PCH_B WWL VDD VSS
xmp WVG PCH_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a few fF in 25 ns
xmn WVG WWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; in series with MWL or MWR
.ends wvg_switch
