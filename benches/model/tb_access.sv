// Reads of inverse words that time the macro model from CLK rising to its last DOUT change.
`timescale 1ns / 1ps
`include "model_params.svh"

module tb_access;
    logic clk = 0, cen = 1, we = 0, tm = 0;
    logic [3:0] addr = 0;
    logic [15:0] din = 0, wmask = 0;
    wire [15:0] dout;
    realtime rose, changed;

    sram16x16 #(
        .T_CLK_RVG_NS(`T_CLK_RVG_NS), .T_RVG_SENSE_NS(`T_RVG_SENSE_NS), .T_SAE_DOUT_NS(`T_SAE_DOUT_NS),
        .RBL0_MV(`RBL0_MV), .RBL1_MV(`RBL1_MV), .VREF_TM0_MV(`VREF_TM0_MV), .VREF_TM1_MV(`VREF_TM1_MV),
        .OFFSET_SIGMA_MV(`OFFSET_SIGMA_MV)
    ) dut (.CLK(clk), .CEN(cen), .WE(we), .ADDR(addr), .DIN(din), .WMASK(wmask), .TM(tm), .DOUT(dout));

    always @(dout) changed = $realtime;

    // ONE CYCLE AT 20 MHZ
    // Called with CLK low. The inputs change 25 ns before and after each rising
    // edge, far outside every setup and hold.
    task automatic cycle(input logic enable_b, input logic [3:0] word);
        cen = enable_b;
        addr = word;
        #25 clk = 1;
        rose = $realtime;
        #25 clk = 0;
    endtask

    task automatic read(input int number, input logic [3:0] word, input logic [15:0] expected);
        logic [15:0] previous;
        previous = dout;
        cycle(1'b0, word);
        $display("read %0d word %0d dout %h expected %h turned %0d settled_ns %0.4f", number, word, dout,
                 expected, !$isunknown(previous) && previous !== expected, changed - rose);
    endtask

    // READS
    // The words are deposited after the model has cleared its array at time 0.
    initial begin
        #1;
        dut.mem[0] = 16'h5555;
        dut.mem[1] = 16'haaaa;
        #24;
        cycle(1'b1, 4'd0);
        read(0, 4'd0, 16'h5555);
        read(1, 4'd1, 16'haaaa);
        read(2, 4'd0, 16'h5555);
        cycle(1'b1, 4'd0);
        $display("done");
        $finish;
    end
endmodule
