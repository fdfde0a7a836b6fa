// Serial test-mode controller that sets the enables of the analog test routes.
`timescale 1ns/1ps

module vga_testctl (
    input  logic tck,
    input  logic tdi,
    input  logic tld,
    input  logic trst_n,
    output logic t_short,
    output logic t_ia,
    output logic t_ib,
    output logic t_i0,
    output logic t_cm1,
    output logic t_cm2
);

    logic [3:0] shift;
    logic [5:0] decoded;

    // SHIFT REGISTER, BIT 3 FIRST
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n)
            shift <= 4'b0000;
        else if (!tld)
            shift <= {shift[2:0], tdi};
    end

    // ONE-HOT DECODE
    assign decoded[5] = shift[3];
    assign decoded[4] = shift[2:0] == 3'd1;
    assign decoded[3] = shift[2:0] == 3'd2;
    assign decoded[2] = shift[2:0] == 3'd3;
    assign decoded[1] = shift[2:0] == 3'd4;
    assign decoded[0] = shift[2:0] == 3'd5;

    // OUTPUT REGISTER
    // The decoded enables are registered themselves, so no route opens through the decode while the code changes.
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n)
            {t_short, t_ia, t_ib, t_i0, t_cm1, t_cm2} <= 6'b000000;
        else if (tld)
            {t_short, t_ia, t_ib, t_i0, t_cm1, t_cm2} <= decoded;
    end

endmodule
