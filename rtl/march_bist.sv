// March C- self-test controller for the 16-word by 16-bit macro.
module march_bist (
    input  logic        clk,          // 50 MHz
    input  logic        rst_n,        // synchronous, active low
    input  logic        start,
    output logic        done,
    output logic        fail,

    output logic        mem_clk,
    output logic        mem_cen,
    output logic        mem_we,
    output logic [3:0]  mem_addr,
    output logic [15:0] mem_din,
    output logic [15:0] mem_wmask,
    output logic        mem_tm,
    input  logic [15:0] mem_dout
);

    localparam logic [15:0] BACKGROUND = 16'h5555;

    // STATE
    logic        running;
    logic [1:0]  phase;              // 0 to 3, mem_clk rises entering 0 and falls entering 2
    logic [5:0]  element;            // one-hot
    logic        second;             // second operation of a read-write element
    logic        down;               // element 3 or 4, addresses descending
    logic        data;               // 1 writes or expects the inverse background
    logic        finished;
    logic        check;
    logic        expected;
    logic [15:0] read_data;

    // NEXT OPERATION
    wire address_done = second || element[0] || element[5];
    wire address_end = &(mem_addr ^ {4{down}});
    wire next_element = address_done && address_end;
    wire final_operation = next_element && element[5];

    // The address holds where the direction turns (after elements 2 and 4)
    // and steps by one with wrap-around everywhere else.
    wire turn = element[2] || element[4];
    wire hold_address = !address_done || (next_element && turn);
    wire [3:0] next_address = hold_address ? mem_addr : down ? mem_addr - 4'd1 : mem_addr + 4'd1;

    wire next_second = !address_done;
    wire next_write = next_second || (element[0] && !next_element);
    wire next_data = (next_element ? element[1] || element[3] : element[2] || element[4]) ^ next_second;

    // PIN DRIVE
    assign mem_din = data ? ~BACKGROUND : BACKGROUND;
    assign mem_wmask = 16'hffff;
    assign mem_tm = 1'b0;

    // SEQUENCE
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            running <= 1'b0;
            phase <= 2'd0;
            element <= 6'b000001;
            second <= 1'b0;
            down <= 1'b0;
            data <= 1'b0;
            finished <= 1'b0;
            check <= 1'b0;
            expected <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            mem_clk <= 1'b0;
            mem_cen <= 1'b1;
            mem_we <= 1'b0;
            mem_addr <= 4'd0;
        end else if (!running) begin
            // The first write goes on the pins here and is clocked two cycles
            // later, so the pins meet the same 40 ns setup as in the run.
            if (start) begin
                running <= 1'b1;
                phase <= 2'd2;
                element <= 6'b000001;
                second <= 1'b0;
                down <= 1'b0;
                data <= 1'b0;
                finished <= 1'b0;
                check <= 1'b0;
                done <= 1'b0;
                fail <= 1'b0;
                mem_cen <= 1'b0;
                mem_we <= 1'b1;
                mem_addr <= 4'd0;
            end
        end else begin
            phase <= phase + 2'd1;

            case (phase)
                // rising edge of the macro clock
                2'd3: mem_clk <= !mem_cen;

                // falling edge, data capture and next operation
                2'd1: begin
                    mem_clk <= 1'b0;
                    check <= !mem_cen && !mem_we;
                    expected <= data;
                    if (final_operation) begin
                        finished <= 1'b1;
                        mem_cen <= 1'b1;
                        mem_we <= 1'b0;
                    end else begin
                        if (next_element) begin
                            element <= element << 1;
                            down <= element[2] || element[3];
                        end
                        second <= next_second;
                        mem_addr <= next_address;
                        mem_we <= next_write;
                        data <= next_data;
                    end
                end

                // compare
                2'd2: begin
                    if (check && read_data != (expected ? ~BACKGROUND : BACKGROUND))
                        fail <= 1'b1;
                    check <= 1'b0;
                    if (finished) begin
                        done <= 1'b1;
                        running <= 1'b0;
                    end
                end

                default: ;
            endcase
        end
    end

    // The word is taken 40 ns after mem_clk rises, 30 ns after the longest
    // access and 40 ns before the next rising edge lets DOUT change.
    always_ff @(posedge clk)
        if (running && phase == 2'd1)
            read_data <= mem_dout;

endmodule
