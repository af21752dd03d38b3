// Self-checking testbench of march_bist around the macro model.
`timescale 1ns/1ps

module march_bist_tb;

    localparam real CLK_PERIOD_NS = 20.0;
    localparam int WORDS = 16;
    localparam int OPERATIONS = 160;
    localparam int DONE_BOUND_CYCLES = 700;
    localparam int DETAIL_LIMIT = 20;
    localparam logic [15:0] BACKGROUND = 16'h5555;

    // Pin windows of the macro, ns
    localparam real SETUP_CEN = 2.0, SETUP_WE = 2.0, SETUP_ADDR = 8.0;
    localparam real SETUP_DIN = 1.0, SETUP_WMASK = 1.0, HOLD = 0.3;
    localparam real CLK_HIGH_MIN = 25.0, CLK_LOW_MIN = 25.0;
    localparam real DOUT_CAPTURE_EARLIEST = 20.0;

    // CONTROLLER AND MODEL
    logic        clk = 1'bx;
    logic        clock_running = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    wire         done, fail;
    wire         mem_clk, mem_cen, mem_we, mem_tm;
    wire  [3:0]  mem_addr;
    wire  [15:0] mem_din, mem_wmask, mem_dout;

    march_bist dut (
        .clk, .rst_n, .start, .done, .fail,
        .mem_clk, .mem_cen, .mem_we, .mem_addr, .mem_din, .mem_wmask, .mem_tm, .mem_dout
    );

    sram16x16 model (
        .CLK(mem_clk), .CEN(mem_cen), .WE(mem_we), .ADDR(mem_addr),
        .DIN(mem_din), .WMASK(mem_wmask), .TM(mem_tm), .DOUT(mem_dout)
    );

    always #(CLK_PERIOD_NS / 2) if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    // RESULTS
    int failures = 0;
    int details = 0;
    int reset_unknowns = 0;
    int faults_injected = 0;
    int faults_flagged = 0;
    int test_cycles = -1;

    task automatic failure(input string text);
        failures++;
        if (details < DETAIL_LIMIT) $display("march: failure %0t %s", $time, text);
        details++;
    endtask

    // REFERENCE SEQUENCE
    // Built from the usual notation of the algorithm, one string an element.
    string march_c_minus [6] = '{"^(w0)", "^(r0,w1)", "^(r1,w0)", "v(r0,w1)", "v(r1,w0)", "^(r0)"};
    logic       reference_write [OPERATIONS];
    logic [3:0] reference_address [OPERATIONS];
    logic       reference_data [OPERATIONS];
    int         reference_element [OPERATIONS];

    function automatic int build_reference();
        string text;
        int address;
        int count = 0;
        foreach (march_c_minus[e]) begin
            text = march_c_minus[e];
            for (int step = 0; step < WORDS; step++) begin
                address = (text[0] == "v") ? WORDS - 1 - step : step;
                for (int i = 2; i < text.len(); i++) begin
                    if (text[i] == "r" || text[i] == "w") begin
                        reference_write[count] = (text[i] == "w") ? 1'b1 : 1'b0;
                        reference_address[count] = address;
                        reference_data[count] = (text[i + 1] == "1") ? 1'b1 : 1'b0;
                        reference_element[count] = e;
                        count++;
                    end
                end
            end
        end
        return count;
    endfunction

    function automatic logic [15:0] word_of(input logic data);
        return data ? ~BACKGROUND : BACKGROUND;
    endfunction

    // OPERATION CHECK
    // Every rising edge of the macro clock with CEN low is one operation,
    // compared field by field with the reference in order.
    logic checking = 1'b0;         // a good model: read data and array are checked too
    int   seen = 0;
    logic run_done_seen = 1'b0;

    always @(posedge mem_clk) begin
        if (mem_cen !== 1'b0 && mem_cen !== 1'b1) begin
            if (rst_n === 1'b1) failure($sformatf("CEN is %b at a rising CLK", mem_cen));
        end else if (mem_cen === 1'b0) begin
            int index;
            logic write, data;
            index = seen;
            seen++;
            if (run_done_seen) failure("operation after done");
            if (index >= OPERATIONS) begin
                failure($sformatf("operation %0d beyond the %0d of March C-", index, OPERATIONS));
            end else begin
                write = reference_write[index];
                data = reference_data[index];
                if (mem_we !== write)
                    failure($sformatf("op %0d element %0d: WE %b, expected %b", index,
                                      reference_element[index], mem_we, write));
                if (mem_addr !== reference_address[index])
                    failure($sformatf("op %0d element %0d: ADDR %0d, expected %0d", index,
                                      reference_element[index], mem_addr, reference_address[index]));
                if (write && mem_din !== word_of(data))
                    failure($sformatf("op %0d element %0d: DIN %h, expected %h", index,
                                      reference_element[index], mem_din, word_of(data)));
                if (write && mem_wmask !== 16'hffff)
                    failure($sformatf("op %0d: WMASK %h", index, mem_wmask));
                if (mem_tm !== 1'b0)
                    failure($sformatf("op %0d: TM %b", index, mem_tm));
                if (!write) fork
                    check_read(index, data);
                join_none
            end
        end
    end

    // A read is sampled at the earliest capture time and at the falling edge.
    task automatic check_read(input int index, input logic data);
        #(DOUT_CAPTURE_EARLIEST);
        check_word(index, data, "at CLK + 20 ns");
        @(negedge mem_clk);
        check_word(index, data, "at CLK falling");
    endtask

    task automatic check_word(input int index, input logic data, input string when);
        if ($isunknown(mem_dout))
            failure($sformatf("op %0d: DOUT %h %s", index, mem_dout, when));
        else if (checking && mem_dout !== word_of(data))
            failure($sformatf("op %0d: DOUT %h %s, expected %h", index, mem_dout, when, word_of(data)));
    endtask

    // PIN WINDOWS
    realtime changed_cen, changed_we, changed_addr, changed_din, changed_wmask, changed_tm;
    realtime clk_rise = -1000.0, clk_fall = -1000.0;

    always @(mem_cen)   changed_cen = $realtime;
    always @(mem_we)    changed_we = $realtime;
    always @(mem_addr)  changed_addr = $realtime;
    always @(mem_din)   changed_din = $realtime;
    always @(mem_wmask) changed_wmask = $realtime;
    always @(mem_tm)    changed_tm = $realtime;

    task automatic setup(input string pin, input realtime changed, input real least);
        if ($realtime - changed < least)
            failure($sformatf("%s changed %0.3f ns before CLK rose, setup %0.1f ns", pin,
                              $realtime - changed, least));
    endtask

    always @(posedge mem_clk) if (rst_n === 1'b1) begin
        if ($realtime - clk_fall < CLK_LOW_MIN)
            failure($sformatf("CLK low for %0.3f ns", $realtime - clk_fall));
        if (mem_cen === 1'b0 || $realtime - changed_cen < SETUP_CEN) begin
            setup("CEN", changed_cen, SETUP_CEN);
            setup("WE", changed_we, SETUP_WE);
            setup("ADDR", changed_addr, SETUP_ADDR);
            setup("DIN", changed_din, SETUP_DIN);
            setup("WMASK", changed_wmask, SETUP_WMASK);
        end
        clk_rise = $realtime;
    end

    always @(negedge mem_clk) if (rst_n === 1'b1) begin
        if ($realtime - clk_rise < CLK_HIGH_MIN)
            failure($sformatf("CLK high for %0.3f ns", $realtime - clk_rise));
        clk_fall = $realtime;
    end

    always @(mem_cen or mem_we or mem_addr or mem_din or mem_wmask)
        if (rst_n === 1'b1 && $realtime - clk_rise < HOLD && $realtime > HOLD)
            failure($sformatf("input changed %0.3f ns after CLK rose", $realtime - clk_rise));

    always @(mem_tm) if (rst_n === 1'b1 && $realtime > 0 && mem_cen !== 1'b1)
        failure("TM changed while CEN was low");

    // FAULTS IN THE ARRAY
    // Faults act on the model's array from here at each falling CLK, after
    // the write of that cycle and well before the next read.
    typedef enum {NONE, STUCK, TRANSITION, INVERT, FORCE} fault_kind_t;
    fault_kind_t fault_kind = NONE;
    int   victim_word, victim_bit, aggressor_word, aggressor_bit;
    logic fault_value, aggressor_rise;
    logic [15:0] snapshot [WORDS];

    function automatic logic aggressor_moved();
        logic old_bit = snapshot[aggressor_word][aggressor_bit];
        logic new_bit = model.mem[aggressor_word][aggressor_bit];
        return old_bit === !aggressor_rise && new_bit === aggressor_rise;
    endfunction

    task automatic apply_fault();
        case (fault_kind)
            STUCK:
                model.mem[victim_word][victim_bit] = fault_value;
            TRANSITION:
                if (snapshot[victim_word][victim_bit] === !fault_value
                        && model.mem[victim_word][victim_bit] === fault_value)
                    model.mem[victim_word][victim_bit] = !fault_value;
            INVERT:
                if (aggressor_moved())
                    model.mem[victim_word][victim_bit] = !model.mem[victim_word][victim_bit];
            FORCE:
                if (aggressor_moved())
                    model.mem[victim_word][victim_bit] = fault_value;
            default: ;
        endcase
    endtask

    task automatic take_snapshot();
        for (int w = 0; w < WORDS; w++) snapshot[w] = model.mem[w];
    endtask

    always @(negedge mem_clk) begin
        apply_fault();
        take_snapshot();
    end

    // RUNS
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic reset_controller();
        @(negedge clk) rst_n = 1'b0;
        start = 1'b0;
        cycles(3);
        @(negedge clk) rst_n = 1'b1;
        cycles(2);
    endtask

    // Starts a run and waits for done. Returns fail as seen with done, or X
    // when done never came.
    task automatic run_test(output logic flagged, output int elapsed);
        seen = 0;
        run_done_seen = 1'b0;
        elapsed = -1;
        @(negedge clk) start = 1'b1;
        @(posedge clk);
        @(negedge clk) start = 1'b0;

        // cycles counted from the edge that took start
        for (int cycle = 0; cycle <= DONE_BOUND_CYCLES; cycle++) begin
            if (done === 1'b1) begin
                elapsed = cycle;
                break;
            end
            if (done !== 1'b0) begin
                failure($sformatf("done is %b during the run", done));
                break;
            end
            @(negedge clk);
        end
        flagged = (elapsed < 0) ? 1'bx : fail;
        if (elapsed < 0) failure($sformatf("no done within %0d cycles", DONE_BOUND_CYCLES));
        run_done_seen = 1'b1;
        if (elapsed > 0 && seen != OPERATIONS)
            failure($sformatf("done after %0d operations", seen));
        cycles(8);
    endtask

    task automatic good_run(input string name);
        logic flagged;
        int elapsed;
        checking = 1'b1;
        run_test(flagged, elapsed);
        checking = 1'b0;
        if (flagged !== 1'b0) failure($sformatf("%s: fail is %b on a good model", name, flagged));
        if (done !== 1'b1 || fail !== flagged) failure($sformatf("%s: done or fail did not hold", name));
        for (int w = 0; w < WORDS; w++)
            if (model.mem[w] !== BACKGROUND)
                failure($sformatf("%s: word %0d holds %h after the run", name, w, model.mem[w]));
        if (test_cycles < 0) test_cycles = elapsed;
        else if (elapsed != test_cycles) failure($sformatf("%s took %0d cycles", name, elapsed));
    endtask

    task automatic fault_run(input string name, input fault_kind_t kind, input int word, input int bit_,
                             input logic value, input int a_word = 0, input int a_bit = 0,
                             input logic a_rise = 1'b0);
        logic flagged;
        int elapsed;
        reset_controller();
        fault_kind = kind;
        victim_word = word;
        victim_bit = bit_;
        fault_value = value;
        aggressor_word = a_word;
        aggressor_bit = a_bit;
        aggressor_rise = a_rise;
        take_snapshot();
        run_test(flagged, elapsed);
        fault_kind = NONE;
        faults_injected++;
        if (flagged === 1'b1) begin
            faults_flagged++;
            $display("march: fault flagged %s", name);
        end else begin
            $display("march: fault missed %s", name);
        end
    endtask

    function automatic logic [41:0] unknown_outputs();
        logic [41:0] outputs = {done, fail, mem_clk, mem_cen, mem_we, mem_addr, mem_din, mem_wmask, mem_tm};
        logic [41:0] unknown;
        foreach (outputs[i]) unknown[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
        return unknown;
    endfunction

    initial begin
        int built;
        logic [41:0] unknown;
        built = build_reference();
        if (built != OPERATIONS) failure($sformatf("reference has %0d operations", built));

        // RESET TEST
        // Every input is X until reset, DOUT included.
        force dut.mem_dout = 16'hxxxx;
        #50;
        clock_running = 1'b1;
        #25;
        rst_n = 1'b0;
        cycles(3);
        #1 unknown = unknown_outputs();
        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
        cycles(2);
        #1 unknown |= unknown_outputs();
        reset_unknowns = $countones(unknown);
        release dut.mem_dout;

        // GOOD MODEL
        good_run("first run");
        good_run("second run");
        reset_controller();
        good_run("run after reset");

        // FAULTS
        fault_run("stuck0_w5b3", STUCK, 5, 3, 1'b0);
        fault_run("stuck1_w5b3", STUCK, 5, 3, 1'b1);
        fault_run("stuck0_w12b8", STUCK, 12, 8, 1'b0);
        fault_run("stuck1_w12b8", STUCK, 12, 8, 1'b1);
        fault_run("transition_up_w9b6", TRANSITION, 9, 6, 1'b1);
        fault_run("transition_down_w9b6", TRANSITION, 9, 6, 1'b0);
        fault_run("transition_up_w0b15", TRANSITION, 0, 15, 1'b1);
        fault_run("transition_down_w15b0", TRANSITION, 15, 0, 1'b0);

        // across words, same bit; aggressor first in the name
        fault_run("invert_up_w10b2_w3b2", INVERT, 3, 2, 1'bx, 10, 2, 1'b1);
        fault_run("invert_down_w10b2_w3b2", INVERT, 3, 2, 1'bx, 10, 2, 1'b0);
        fault_run("invert_up_w3b2_w10b2", INVERT, 10, 2, 1'bx, 3, 2, 1'b1);
        fault_run("invert_down_w3b2_w10b2", INVERT, 10, 2, 1'bx, 3, 2, 1'b0);
        fault_run("force0_up_w7b1_w12b1", FORCE, 12, 1, 1'b0, 7, 1, 1'b1);
        fault_run("force1_up_w7b1_w12b1", FORCE, 12, 1, 1'b1, 7, 1, 1'b1);
        fault_run("force0_down_w7b1_w12b1", FORCE, 12, 1, 1'b0, 7, 1, 1'b0);
        fault_run("force1_down_w7b1_w12b1", FORCE, 12, 1, 1'b1, 7, 1, 1'b0);
        fault_run("force0_up_w12b1_w7b1", FORCE, 7, 1, 1'b0, 12, 1, 1'b1);
        fault_run("force1_up_w12b1_w7b1", FORCE, 7, 1, 1'b1, 12, 1, 1'b1);
        fault_run("force0_down_w12b1_w7b1", FORCE, 7, 1, 1'b0, 12, 1, 1'b0);
        fault_run("force1_down_w12b1_w7b1", FORCE, 7, 1, 1'b1, 12, 1, 1'b0);

        // across words, neighbouring bits
        fault_run("force1_up_w4b0_w11b1", FORCE, 11, 1, 1'b1, 4, 0, 1'b1);
        fault_run("force0_down_w11b1_w4b0", FORCE, 4, 0, 1'b0, 11, 1, 1'b0);

        // within a word
        fault_run("invert_up_w6b4_w6b5", INVERT, 6, 5, 1'bx, 6, 4, 1'b1);
        fault_run("invert_down_w6b5_w6b4", INVERT, 6, 4, 1'bx, 6, 5, 1'b0);
        fault_run("force1_up_w6b4_w6b5", FORCE, 6, 5, 1'b1, 6, 4, 1'b1);
        fault_run("force0_down_w6b4_w6b5", FORCE, 6, 5, 1'b0, 6, 4, 1'b0);
        fault_run("force0_up_w6b4_w6b5", FORCE, 6, 5, 1'b0, 6, 4, 1'b1);
        fault_run("force1_up_w6b4_w6b6", FORCE, 6, 6, 1'b1, 6, 4, 1'b1);

        // a good run after the faults, from a disturbed array
        reset_controller();
        good_run("last run");

        $display("march: test_cycles %0d", test_cycles);
        $display("march: failures %0d", failures);
        $display("march: reset_unknowns %0d", reset_unknowns);
        $display("march: faults_injected %0d", faults_injected);
        $display("march: faults_flagged %0d", faults_flagged);
        $display("march: end");
        $finish;
    end

endmodule
