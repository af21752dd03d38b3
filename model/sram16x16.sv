// Real-number model of the 16x16 SRAM macro, with its read decision and port timing.
`timescale 1ns / 1ps

module sram16x16 #(
    // READ PATH
    // Defaults are the model testbench's figures at ss (signoff sim of the model
    // testbench at ss, 2026-12-23, timer with the long detector and three
    // discharge devices, extracted sense core).
    parameter real T_CLK_RVG_NS = 1.953,       // CLK to the selected RVG, both at VDD/2
    parameter real T_RVG_SENSE_NS = 1.575,     // RVG at VDD/2 to the sense instant, SAE at 0.1 VDD
    parameter real T_SAE_DOUT_NS = 2.314,      // SAE to DOUT, slowest bit and edge
    parameter real RBL0_MV = 285.4,            // highest RBL of a 0 at the sense instant
    parameter real RBL1_MV = 1072.5,           // lowest RBL of a 1 at the sense instant
    parameter real VREF_TM0_MV = 830.4,
    parameter real VREF_TM1_MV = 853.5,
    parameter real OFFSET_SIGMA_MV = 4.11,
    parameter integer OFFSET_SEED = 1,
    parameter real T_DOUT_HOLD_NS = 1.35,      // old word still on DOUT after CLK rises

    // PORT TIMING
    parameter real T_SETUP_CEN_NS = 2.0,
    parameter real T_SETUP_WE_NS = 2.0,
    parameter real T_SETUP_ADDR_NS = 8.0,
    parameter real T_SETUP_DIN_NS = 1.0,
    parameter real T_SETUP_WMASK_NS = 1.0,
    parameter real T_HOLD_NS = 0.3,
    parameter real T_CLK_HIGH_NS = 25.0,
    parameter real T_CLK_LOW_NS = 25.0
) (
    input CLK,
    input CEN,
    input WE,
    input [3:0] ADDR,
    input [15:0] DIN,
    input [15:0] WMASK,
    input TM,
    output [15:0] DOUT
);

    localparam real T_ACCESS_NS = T_CLK_RVG_NS + T_RVG_SENSE_NS + T_SAE_DOUT_NS;

    logic [15:0] mem [0:15];
    logic [15:0] dout_q;
    real offset_mv [0:15];

    assign DOUT = dout_q;

    // SLICE OFFSETS
    // $dist_normal returns integers, so the draw is in microvolts.
    integer seed;
    initial begin
        seed = OFFSET_SEED;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            offset_mv[bit_index] = $dist_normal(seed, 0, $rtoi(OFFSET_SIGMA_MV * 1000.0)) / 1000.0;
        for (int word = 0; word < 16; word++)
            mem[word] = 'x;
        dout_q = 'x;
    end

    // INPUT CHANGES
    typedef enum {WRITE_CONTROL, ADDRESS, DATA, MASK} pin_class_t;

    realtime cen_changed = -1.0e9, we_changed = -1.0e9, addr_changed = -1.0e9;
    realtime din_changed = -1.0e9, wmask_changed = -1.0e9;
    realtime clk_rose = -1.0e9, clk_fell = -1.0e9;
    logic [3:0] cycle_addr;
    logic cycle_we;
    logic [15:0] cycle_wmask;
    integer cycle_count = 0;
    bit hold_broken;   // the cycle now in progress is lost
    bit active;        // the cycle now in progress reads or writes

    always @(CEN) begin
        cen_changed = $realtime;
        note_hold(WRITE_CONTROL);
    end
    always @(WE) begin
        we_changed = $realtime;
        note_hold(WRITE_CONTROL);
    end
    always @(ADDR) begin
        addr_changed = $realtime;
        note_hold(ADDRESS);
    end
    always @(DIN) begin
        din_changed = $realtime;
        note_hold(DATA);
    end
    always @(WMASK) begin
        wmask_changed = $realtime;
        note_hold(MASK);
    end
    // CEN is still X when TM is first driven at power-up.
    always @(TM) begin
        if (CEN === 1'b0) begin
            hold_broken = 1'b1;
            dout_q = 'x;
            $display("sram16x16 model: %0.3f ns: TM changed while CEN was low", $realtime);
        end
    end

    // HOLD
    // A change inside the hold window after CLK rose spoils the cycle that edge
    // started. CEN or WE may turn it into a write, and ADDR moves a write to an
    // unknown word, so those clear the whole array. Data and mask matter to writes only.
    task automatic note_hold(input pin_class_t pin);
        if ($realtime - clk_rose >= T_HOLD_NS || !active)
            return;
        if (pin == WRITE_CONTROL || (pin == ADDRESS && cycle_we !== 1'b0))
            scramble_all();
        else if (cycle_we !== 1'b0)
            write_word(cycle_addr, {16{1'bx}}, pin == MASK ? {16{1'bx}} : cycle_wmask);
        else if (pin != ADDRESS)
            return;
        hold_broken = 1'b1;
        dout_q = 'x;
        $display("sram16x16 model: %0.3f ns: input changed inside the hold window", $realtime);
    endtask

    // CYCLE
    always @(posedge CLK) begin
        bit control_broken, clock_broken;
        realtime now;

        now = $realtime;
        cycle_count++;
        clock_broken = (now - clk_fell < T_CLK_LOW_NS) && clk_fell > 0;
        clk_rose = now;
        hold_broken = 1'b0;

        cycle_we = WE;
        cycle_addr = ADDR;
        cycle_wmask = WMASK;

        control_broken = (now - cen_changed < T_SETUP_CEN_NS) || $isunknown(CEN);
        active = (CEN !== 1'b1) || control_broken;
        if (active) begin
            control_broken |= (now - we_changed < T_SETUP_WE_NS) || $isunknown(WE);
            control_broken |= (now - addr_changed < T_SETUP_ADDR_NS) || $isunknown(ADDR);
        end

        if (!active) begin
            // CEN high: nothing happens
        end else if (control_broken || clock_broken) begin
            scramble_all();
            violation(clock_broken ? "CLK low phase too short" : "CEN, WE or ADDR broke its setup");
        end else if (WE === 1'b1) begin
            if (now - wmask_changed < T_SETUP_WMASK_NS) begin
                write_word(ADDR, {16{1'bx}}, {16{1'bx}});
                violation("WMASK broke its setup");
            end else if (now - din_changed < T_SETUP_DIN_NS) begin
                write_word(ADDR, {16{1'bx}}, WMASK);
                violation("DIN broke its setup");
            end else begin
                write_word(ADDR, DIN, WMASK);
            end
        end else begin
            read_word(ADDR, TM, cycle_count);
        end
    end

    // A short high phase may cut the write pulse or the read short.
    always @(negedge CLK) begin
        if ($realtime - clk_rose < T_CLK_HIGH_NS && active) begin
            if (cycle_we !== 1'b0)
                write_word(cycle_addr, {16{1'bx}}, cycle_wmask);
            hold_broken = 1'b1;
            violation("CLK high phase too short");
        end
        clk_fell = $realtime;
    end

    // WRITE
    task automatic write_word(input logic [3:0] address, input logic [15:0] data, input logic [15:0] mask);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (mask[bit_index] === 1'b1)
                mem[address][bit_index] = data[bit_index];
            else if (mask[bit_index] !== 1'b0)
                mem[address][bit_index] = 1'bx;
    endtask

    task automatic scramble_all();
        for (int word = 0; word < 16; word++)
            mem[word] = 'x;
    endtask

    // READ
    // A slice reads 1 when RBL - VREF + offset > 0.
    function automatic logic sense(input logic stored, input logic test_mode, input int bit_index);
        real rbl, vref;
        if ($isunknown(stored) || $isunknown(test_mode))
            return 1'bx;
        rbl = stored ? RBL1_MV : RBL0_MV;
        vref = test_mode ? VREF_TM1_MV : VREF_TM0_MV;
        return (rbl - vref + offset_mv[bit_index] > 0.0);
    endfunction

    task automatic read_word(input logic [3:0] address, input logic test_mode, input integer cycle);
        logic [15:0] word;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            word[bit_index] = sense(mem[address][bit_index], test_mode, bit_index);
        fork
            begin
                #(T_DOUT_HOLD_NS);
                if (cycle == cycle_count)
                    dout_q = 'x;
                #(T_ACCESS_NS - T_DOUT_HOLD_NS);
                if (cycle == cycle_count && !hold_broken)
                    dout_q = word;
            end
        join_none
    endtask

    // VIOLATIONS
    // DOUT goes to X at once, so a capture register sees the cycle as lost.
    task automatic violation(input string reason);
        dout_q = 'x;
        $display("sram16x16 model: %0.3f ns: %s", $realtime, reason);
    endtask

endmodule
