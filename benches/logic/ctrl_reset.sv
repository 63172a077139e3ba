// Reset test of the tester port: outputs must be known after every clearing state

`timescale 1ns / 1ps

module ctrl_reset;

    localparam int SEED = 11;
    localparam int CASES = 3;

    // One port a clearing state: PD alone, TEN alone, both
    logic [CASES-1:0] pd, ten, tck, tdi;
    logic [3:0]       trim [CASES];
    wire  [3:0]       code [CASES];
    wire  [CASES-1:0] sel_vref, sel_vbe, sel_buf;

    for (genvar index = 0; index < CASES; index++) begin : port
        corbit_ctrl dut (
            .pd(pd[index]), .trim(trim[index]), .ten(ten[index]), .tck(tck[index]),
            .tdi(tdi[index]), .code(code[index]), .sel_vref(sel_vref[index]),
            .sel_vbe(sel_vbe[index]), .sel_buf(sel_buf[index])
        );
    end

    int seed = SEED;
    int checks = 0;
    int unknowns = 0;

    function automatic int unknown_bits(input logic [6:0] value);
        int count = 0;
        for (int position = 0; position < 7; position++)
            if (value[position] !== 1'b0 && value[position] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic count_unknowns(input string where);
        for (int index = 0; index < CASES; index++) begin
            int found;
            found = unknown_bits({code[index], sel_vref[index], sel_vbe[index], sel_buf[index]});
            checks++;
            unknowns += found;
            if (found > 0)
                $display("unknown at %0t ps, case %0d, %s: code %b sel_vref %b sel_vbe %b sel_buf %b",
                         $time, index, where, code[index], sel_vref[index], sel_vbe[index],
                         sel_buf[index]);
        end
    endtask

    task automatic clear_all();
        pd  = 3'b101;
        ten = 3'b001;
    endtask

    task automatic release_all();
        pd  = 3'b000;
        ten = 3'b111;
    endtask

    // One TCK period at 20 MHz, as in the self-checking bench
    task automatic period(input logic pulse);
        #10 count_unknowns("20 ns after the inputs moved");
        #10 tck = {CASES{pulse}};
        #20 count_unknowns("20 ns after the rising edge");
        #5  tck = '0;
        #5;
    endtask

    task automatic shift_frame(input logic [6:0] frame);
        for (int position = 6; position >= 0; position--) begin
            tdi = {CASES{frame[position]}};
            period(1'b1);
        end
    endtask

    int start_unknowns = 0;

    initial begin
        // Everything unknown at the start, registers included
        #10;
        for (int index = 0; index < CASES; index++)
            start_unknowns += unknown_bits({code[index], sel_vref[index], sel_vbe[index],
                                            sel_buf[index]});
        $display("unknown output bits before clearing: %0d of %0d", start_unknowns, 7 * CASES);

        trim[0] = 4'b0101;
        trim[1] = 4'b1010;
        trim[2] = 4'b0110;
        tck = '0;
        tdi = '0;
        clear_all();
        period(1'b0);

        // Held clear with TCK running and TDI moving
        repeat (4) begin
            tdi = $random(seed);
            period(1'b1);
        end

        // Released, then frames with the override set
        release_all();
        period(1'b0);
        shift_frame(7'b01_1_1001);
        shift_frame(7'b11_1_0110);
        repeat (3) begin
            tdi = $random(seed);
            period(1'b1);
        end

        // Cleared again in mid-frame, released, one more frame
        clear_all();
        period(1'b1);
        release_all();
        period(1'b0);
        shift_frame(7'b10_0_0011);

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
