// Reset test of the test-mode controller from unknown pins, as at power-up.
`timescale 1ns/1ps

module ctrl_reset;

    // Two controllers: trst_n starts unknown in one and high in the other.
    logic trst_from_x = 1'bx;
    logic trst_from_1 = 1'b1;
    logic tck = 1'bx;
    logic tdi = 1'bx;
    logic tld = 1'bx;
    wire [5:0] enables_x, enables_1;
    logic [5:0] unknown_x = 6'b000000;
    logic [5:0] unknown_1 = 6'b000000;

    vga_testctl from_x (
        .tck, .tdi, .tld, .trst_n(trst_from_x),
        .t_short(enables_x[5]), .t_ia(enables_x[4]), .t_ib(enables_x[3]),
        .t_i0(enables_x[2]), .t_cm1(enables_x[1]), .t_cm2(enables_x[0])
    );

    vga_testctl from_1 (
        .tck, .tdi, .tld, .trst_n(trst_from_1),
        .t_short(enables_1[5]), .t_ia(enables_1[4]), .t_ib(enables_1[3]),
        .t_i0(enables_1[2]), .t_cm1(enables_1[1]), .t_cm2(enables_1[0])
    );

    task automatic sample();
        for (int i = 0; i < 6; i++) begin
            unknown_x[i] |= $isunknown(enables_x[i]);
            unknown_1[i] |= $isunknown(enables_1[i]);
        end
    endtask

    initial begin
        // RESET FALLS AFTER TIME 0
        #3 trst_from_x = 1'b0;
        #4 trst_from_1 = 1'b0;
        #1 sample();

        // UNKNOWN AND TOGGLING CLOCK WHILE RESET IS HELD
        repeat (4) begin
            #5 tck = 1'b1;
            #1 sample();
            #4 tck = 1'bx;
            #1 sample();
            #4 tck = 1'b0;
            #1 sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown_x) + $countones(unknown_1));
        $finish;
    end

endmodule
