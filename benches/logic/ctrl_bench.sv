// Self-checking testbench of the tester port against a behavioural model

`timescale 1ns / 1ps

// Reference model
// It keeps the bits of a frame in arrival order and decodes them once seven have come in.
module ctrl_model (
    input  logic       pd,
    input  logic [3:0] trim,
    input  logic       ten,
    input  logic       tck,
    input  logic       tdi,
    output logic [3:0] code,
    output logic       sel_vref,
    output logic       sel_vbe,
    output logic       sel_buf
);

    logic       arrived [0:6];
    int         count;
    logic [1:0] select;
    logic       override;
    logic [3:0] frame_code;
    int         loads = 0;

    function automatic logic enabled();
        return ten === 1'b1 && pd === 1'b0;
    endfunction

    always @(ten, pd)
        if (!enabled()) begin
            count      = 0;
            select     = 2'b00;
            override   = 1'b0;
            frame_code = 4'b0000;
        end

    always @(posedge tck)
        if (enabled()) begin
            arrived[count] = tdi;
            count = count + 1;
            if (count == 7) begin
                select     = {arrived[0], arrived[1]};
                override   = arrived[2];
                frame_code = {arrived[3], arrived[4], arrived[5], arrived[6]};
                count      = 0;
                loads      = loads + 1;
            end
        end

    assign code     = override ? frame_code : trim;
    assign sel_vref = select == 2'b01;
    assign sel_vbe  = select == 2'b10;
    assign sel_buf  = select == 2'b11;

endmodule


module ctrl_bench;

    localparam int SEED = 7;
    localparam int RANDOM_FRAMES = 400;
    localparam int REPORTED = 20;
    localparam realtime SETTLE = 5.0;

    logic       pd, ten, tck, tdi;
    logic [3:0] trim;
    wire  [3:0] code, model_code;
    wire        sel_vref, sel_vbe, sel_buf, model_sel_vref, model_sel_vbe, model_sel_buf;

    corbit_ctrl dut (
        .pd(pd), .trim(trim), .ten(ten), .tck(tck), .tdi(tdi),
        .code(code), .sel_vref(sel_vref), .sel_vbe(sel_vbe), .sel_buf(sel_buf)
    );

    ctrl_model model (
        .pd(pd), .trim(trim), .ten(ten), .tck(tck), .tdi(tdi),
        .code(model_code), .sel_vref(model_sel_vref), .sel_vbe(model_sel_vbe),
        .sel_buf(model_sel_buf)
    );

    int seed = SEED;
    int frames = 0;
    int checks = 0;
    int failures = 0;
    logic watching = 1'b0;
    realtime cause = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("mismatch at %0t ps: %s", $time, what);
    endtask

    // Icarus gives $isunknown of a concatenation as 1 whatever its bits, so an XOR reduction is used.
    function automatic logic unknown(input logic [6:0] value);
        return ^value === 1'bx;
    endfunction

    // DUT against model
    task automatic check(input string where);
        checks++;
        if (unknown({model_code, model_sel_vref, model_sel_vbe, model_sel_buf}))
            fail($sformatf("%s, the model is unknown", where));
        else if ({code, sel_vref, sel_vbe, sel_buf}
                 !== {model_code, model_sel_vref, model_sel_vbe, model_sel_buf})
            fail($sformatf("%s, code %b sel_vref %b sel_vbe %b sel_buf %b against the model's %b %b %b %b",
                           where, code, sel_vref, sel_vbe, sel_buf,
                           model_code, model_sel_vref, model_sel_vbe, model_sel_buf));
    endtask

    // Known answers, which also hold the model to the port's behaviour
    task automatic expect_outputs(input logic vref, input logic vbe, input logic buffered,
                                  input logic [3:0] expected_code);
        checks += 2;
        if ({model_code, model_sel_vref, model_sel_vbe, model_sel_buf}
            !== {expected_code, vref, vbe, buffered})
            fail($sformatf("model gives code %b sel_vref %b sel_vbe %b sel_buf %b where %b %b %b %b is due",
                           model_code, model_sel_vref, model_sel_vbe, model_sel_buf,
                           expected_code, vref, vbe, buffered));
        if ({code, sel_vref, sel_vbe, sel_buf} !== {expected_code, vref, vbe, buffered})
            fail($sformatf("DUT gives code %b sel_vref %b sel_vbe %b sel_buf %b where %b %b %b %b is due",
                           code, sel_vref, sel_vbe, sel_buf, expected_code, vref, vbe, buffered));
    endtask

    task automatic expect_frame(input logic [6:0] frame);
        expect_outputs(frame[6:5] == 2'b01, frame[6:5] == 2'b10, frame[6:5] == 2'b11,
                       frame[4] ? frame[3:0] : trim);
    endtask

    // Output events
    // Outputs may move only just after a frame end, a clearing state or a new fuse code, so a
    // glitch or an early load while bits shift fails even where the sampled checks would miss it.
    // A frame end may glitch code for a moment, as override and the code bits load together.
    always @(model.loads, ten, pd, trim)
        cause = $realtime;

    always @(code, sel_vref, sel_vbe, sel_buf)
        if (watching && $realtime - cause > SETTLE) begin
            checks++;
            fail($sformatf("outputs moved to code %b sel_vref %b sel_vbe %b sel_buf %b with no cause",
                           code, sel_vref, sel_vbe, sel_buf));
        end

    // One TCK period at 20 MHz
    // A period starts and ends 20 ns ahead of its rising edge, which is where the inputs move.
    task automatic period(input logic pulse);
        #10 check("20 ns after the inputs moved");
        #10 tck = pulse;
        #20 check("20 ns after the rising edge");
        #5  tck = 1'b0;
        #5;
    endtask

    task automatic shift_bit(input logic value);
        tdi = value;
        period(1'b1);
    endtask

    task automatic send_frame(input logic [6:0] frame);
        for (int position = 6; position >= 0; position--)
            shift_bit(frame[position]);
        frames++;
    endtask

    // Until the last edge, the previous frame must hold, seen through each new fuse code.
    task automatic send_frame_moving_fuse(input logic [6:0] frame, input logic [6:0] previous);
        for (int position = 6; position >= 0; position--) begin
            trim = $random(seed);
            shift_bit(frame[position]);
            if (position > 0)
                expect_frame(previous);
        end
        frames++;
        expect_frame(frame);
    endtask

    task automatic send_bits(input int count);
        repeat (count) shift_bit($random(seed));
    endtask

    function automatic logic [6:0] random_frame();
        return $random(seed);
    endfunction

    // Clearing states
    // kind 0 drops TEN, 1 raises PD, 2 does both. TCK may run and TDI moves meanwhile.
    task automatic hold_clear(input int kind, input int periods);
        if (kind != 1) ten = 1'b0;
        if (kind != 0) pd = 1'b1;
        repeat (periods) begin
            tdi = $random(seed);
            period($random(seed));
        end
        expect_outputs(1'b0, 1'b0, 1'b0, trim);
        if (kind == 2 && $random(seed) % 2) begin
            pd = 1'b0;
            period(1'b1);
            expect_outputs(1'b0, 1'b0, 1'b0, trim);
        end
        ten = 1'b1;
        pd  = 1'b0;
        period(1'b0);
    endtask

    task automatic idle(input int periods);
        repeat (periods) begin
            tdi = $random(seed);
            period(1'b0);
        end
    endtask

    logic [6:0] frame;

    // Inputs start unknown, so that the first clearing state is an event for the model too
    initial begin
        #10;
        pd   = 1'b1;
        ten  = 1'b0;
        tck  = 1'b0;
        tdi  = 1'b0;
        trim = 4'b0110;
        #20 period(1'b0);
        expect_outputs(1'b0, 1'b0, 1'b0, 4'b0110);
        watching = 1'b1;
        pd = 1'b0;
        period(1'b0);
        ten = 1'b1;
        period(1'b0);
        expect_outputs(1'b0, 1'b0, 1'b0, 4'b0110);

        // Every select, override on and off
        send_frame(7'b01_1_1010);
        expect_outputs(1'b1, 1'b0, 1'b0, 4'b1010);
        send_frame(7'b10_1_0011);
        expect_outputs(1'b0, 1'b1, 1'b0, 4'b0011);
        send_frame(7'b00_1_1111);
        expect_outputs(1'b0, 1'b0, 1'b0, 4'b1111);
        send_frame(7'b11_1_0000);
        expect_outputs(1'b0, 1'b0, 1'b1, 4'b0000);
        send_frame(7'b11_0_0100);
        expect_outputs(1'b0, 1'b0, 1'b1, 4'b0110);
        send_frame(7'b01_0_1001);
        expect_outputs(1'b1, 1'b0, 1'b0, 4'b0110);
        send_frame(7'b10_0_0001);
        expect_outputs(1'b0, 1'b1, 1'b0, 4'b0110);

        // Outputs hold until the 7th edge
        send_bits(6);
        expect_outputs(1'b0, 1'b1, 1'b0, 4'b0110);
        shift_bit(1'b1);
        frames++;

        // Fuse code moved while the override holds, then without it
        send_frame(7'b10_1_0101);
        for (int fuse = 0; fuse < 16; fuse++) begin
            trim = fuse;
            period(1'b0);
            expect_outputs(1'b0, 1'b1, 1'b0, 4'b0101);
        end
        send_frame(7'b01_0_0000);
        for (int fuse = 15; fuse >= 0; fuse--) begin
            trim = fuse;
            period(1'b0);
            expect_outputs(1'b1, 1'b0, 1'b0, fuse);
        end

        // Fuse code moved while a frame shifts, without the override and then with it
        send_frame(7'b01_0_0000);
        send_frame_moving_fuse(7'b00_1_1110, 7'b01_0_0000);
        send_frame_moving_fuse(7'b10_0_1011, 7'b00_1_1110);

        // Each clearing state after each number of bits into a frame, from VREF and from
        // VREFBUF on the test pin
        for (int kind = 0; kind < 3; kind++)
            for (int bits = 0; bits < 7; bits++)
                for (int buffered = 0; buffered < 2; buffered++) begin
                    send_frame(buffered ? 7'b11_1_0111 : 7'b01_1_0111);
                    send_bits(bits);
                    hold_clear(kind, 1 + $unsigned($random(seed)) % 3);
                    frame = random_frame();
                    send_frame(frame);
                    expect_frame(frame);
                end

        // Random frames, gaps, fuse codes and clearing
        repeat (RANDOM_FRAMES) begin
            case ($unsigned($random(seed)) % 8)
                0: idle(1 + $unsigned($random(seed)) % 4);
                1: begin
                    trim = $random(seed);
                    period(1'b0);
                end
                2: begin
                    send_bits($unsigned($random(seed)) % 7);
                    hold_clear($unsigned($random(seed)) % 3, 1 + $unsigned($random(seed)) % 3);
                end
                default: ;
            endcase
            frame = random_frame();
            send_frame(frame);
            expect_frame(frame);
            if ($random(seed) % 4 == 0) begin
                trim = $random(seed);
                period(1'b0);
                expect_frame(frame);
            end
        end

        $display("frames = %0d", frames);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
