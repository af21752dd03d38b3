* Output capacitance of the hd cells in the macro and its harness, output high
vsupply vdd 0 {vdd}
vlow low 0 0

* CELLS
* Inputs held so that each output is high. A 1 A AC current into the output
* gives its admittance, whose imaginary part over omega is the node capacitance.
xinv low 0 0 vdd vdd inv_y sky130_fd_sc_hd__inv_1
xand2 vdd vdd 0 0 vdd vdd and2_x sky130_fd_sc_hd__and2_2
xand3 vdd vdd vdd 0 0 vdd vdd and3_x sky130_fd_sc_hd__and3_4
xnand2 low vdd 0 0 vdd vdd nand2_y sky130_fd_sc_hd__nand2_2
xnand3 low vdd vdd 0 0 vdd vdd nand3_y sky130_fd_sc_hd__nand3_2
xbuf vdd 0 0 vdd vdd buf_x sky130_fd_sc_hd__buf_2
iinv 0 inv_y dc 0 ac 1
iand2 0 and2_x dc 0 ac 1
iand3 0 and3_x dc 0 ac 1
inand2 0 nand2_y dc 0 ac 1
inand3 0 nand3_y dc 0 ac 1
ibuf 0 buf_x dc 0 ac 1

.ac lin 1 100meg 100meg

.control
run
let omega = 2 * 3.14159265 * 1e8
let inv_1_out_ff = imag(1 / v(inv_y)) / omega * 1e15
let and2_2_out_ff = imag(1 / v(and2_x)) / omega * 1e15
let and3_4_out_ff = imag(1 / v(and3_x)) / omega * 1e15
let nand2_2_out_ff = imag(1 / v(nand2_y)) / omega * 1e15
let nand3_2_out_ff = imag(1 / v(nand3_y)) / omega * 1e15
let buf_2_out_ff = imag(1 / v(buf_x)) / omega * 1e15
echo "inv_1_out_ff = $&inv_1_out_ff"
echo "and2_2_out_ff = $&and2_2_out_ff"
echo "and3_4_out_ff = $&and3_4_out_ff"
echo "nand2_2_out_ff = $&nand2_2_out_ff"
echo "nand3_2_out_ff = $&nand3_2_out_ff"
echo "buf_2_out_ff = $&buf_2_out_ff"
.endc
.end
