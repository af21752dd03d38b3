// Drives the macro model through the scenario named by a plusarg and prints what DOUT showed.
`timescale 1ns / 1ps

module model_timing_tb;
    parameter real RBL0_MV = 285.4;
    parameter real OFFSET_SIGMA_MV = 4.11;
    parameter real T_CLK_RVG_NS = 1.953;

    logic clk = 0, cen = 1, we = 0, tm = 0;
    logic [3:0] addr = 0;
    logic [15:0] din = 0, wmask = 16'hffff;
    wire [15:0] dout;
    realtime rose;

    sram16x16 #(.RBL0_MV(RBL0_MV), .OFFSET_SIGMA_MV(OFFSET_SIGMA_MV), .T_CLK_RVG_NS(T_CLK_RVG_NS)) dut (
        .CLK(clk), .CEN(cen), .WE(we), .ADDR(addr), .DIN(din), .WMASK(wmask), .TM(tm), .DOUT(dout));

    // one 20 MHz cycle, inputs set 10 ns into the low phase unless their setup is given
    task automatic cycle(input logic c, input logic w, input logic [3:0] a, input logic [15:0] d,
                         input real addr_setup_ns = 15.0, input real din_setup_ns = 15.0,
                         input real high_ns = 25.0);
        fork
            #(25.0 - addr_setup_ns) begin
                cen = c; we = w; addr = a;
            end
            #(25.0 - din_setup_ns) din = d;
            #(25.0);
        join
        clk = 1;
        rose = $realtime;
        #(high_ns);
        clk = 0;
        #(25.0);
    endtask

    always @(dout) $display("dout %0.3f %h", $realtime - rose, dout);

    initial begin
        cycle(0, 1, 3, 16'h5a5a);
        cycle(0, 1, 4, 16'ha5a5);
        cycle(0, 0, 4, 0);
        $display("scenario");
        if ($test$plusargs("good")) begin
            cycle(0, 0, 3, 0);
        end else if ($test$plusargs("addr_setup")) begin
            cycle(0, 0, 3, 0, 7.0);
        end else if ($test$plusargs("addr_hold")) begin
            fork
                cycle(0, 0, 3, 0);
                #(25.0 + 0.2) addr = 4;
            join
        end else if ($test$plusargs("din_setup_write")) begin
            cycle(0, 1, 3, 16'hffff, 15.0, 0.5);
            cycle(0, 0, 3, 0);
        end else if ($test$plusargs("short_high")) begin
            cycle(0, 0, 3, 0, 15.0, 15.0, 20.0);
        end else if ($test$plusargs("tm_active")) begin
            fork
                cycle(0, 0, 3, 0);
                #(30.0) tm = 1;
            join
        end else begin
            $fatal(1, "no scenario");
        end
        cycle(1, 0, 0, 0);
        $display("done");
        $finish;
    end
endmodule
