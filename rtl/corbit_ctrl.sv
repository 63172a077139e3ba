// The tester port lets the production tester override the fuse code and route VREF, the
// diode voltage or VREFBUF to the test pin. Frames of seven bits are shifted in on the tester
// clock, and a counter loads them into the update register on each frame's last edge, so the
// outputs never move while bits are shifting. Outside test mode and in power-down every
// register is held cleared, which leaves the fuse code on the ladder and the test pin open.

`timescale 1ns / 1ps

module corbit_ctrl (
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

    logic       clear_n;
    logic [5:0] shift;
    logic [6:0] frame;
    logic [2:0] count;
    logic       frame_end;
    logic       override;
    logic [3:0] frame_code;

    assign clear_n   = ten & ~pd;
    assign frame     = {shift, tdi};
    assign frame_end = (count == 3'd6);

    // Shift register and bit counter
    always_ff @(posedge tck or negedge clear_n) begin
        if (!clear_n) begin
            shift <= '0;
            count <= '0;
        end else begin
            shift <= frame[5:0];
            count <= frame_end ? 3'd0 : count + 3'd1;
        end
    end

    // Update register
    // The select is decoded before it is stored, so the select lines come straight from
    // flip-flops and no two of them are ever high together, not even for a glitch.
    always_ff @(posedge tck or negedge clear_n) begin
        if (!clear_n) begin
            sel_vref   <= 1'b0;
            sel_vbe    <= 1'b0;
            sel_buf    <= 1'b0;
            override   <= 1'b0;
            frame_code <= '0;
        end else if (frame_end) begin
            sel_vref   <= (frame[6:5] == 2'b01);
            sel_vbe    <= (frame[6:5] == 2'b10);
            sel_buf    <= (frame[6:5] == 2'b11);
            override   <= frame[4];
            frame_code <= frame[3:0];
        end
    end

    // Ladder code
    assign code = override ? frame_code : trim;

endmodule
