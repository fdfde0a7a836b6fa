// Self-checking testbench of the test-mode controller, driven through its pins only.
`timescale 1ns/1ps

module ctrl_tb;

    localparam real HALF = 10.0;   // tck at 50 MHz
    localparam int SEED = 20240611;
    localparam int RANDOM_CYCLES = 4000;
    localparam int MIN_CHECKS = 8000;

    logic tck = 1'b0;
    logic tdi = 1'b0;
    logic tld = 1'b0;
    logic trst_n = 1'b1;
    logic t_short, t_ia, t_ib, t_i0, t_cm1, t_cm2;

    vga_testctl dut (.*);

    // REFERENCE
    // Bits sent on tdi since the last reset, in the order sent, and the enables loaded last.
    bit sent[$];
    logic [5:0] expected = 6'b000000;
    int failures = 0;
    int checks = 0;
    int seed = SEED;

    // Code that a load edge takes: the last four bits sent, the first of them as bit 3.
    function automatic logic [3:0] pending_code();
        logic [3:0] code = 4'b0000;
        for (int i = 0; i < 4; i++)
            if (sent.size() > i)
                code[i] = sent[sent.size() - 1 - i];
        return code;
    endfunction

    // Enables {t_short, t_ia, t_ib, t_i0, t_cm1, t_cm2} of each code, as the test-mode note lists them.
    function automatic logic [5:0] enables_of(logic [3:0] code);
        logic [4:0] route;
        case (code[2:0])
            3'd1: route = 5'b10000;   // Ia/4
            3'd2: route = 5'b01000;   // Ib/4
            3'd3: route = 5'b00100;   // I0
            3'd4: route = 5'b00010;   // stage-1 common mode
            3'd5: route = 5'b00001;   // stage-2 common mode
            default: route = 5'b00000;
        endcase
        return {code[3], route};
    endfunction

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic check(string where);
        logic [5:0] seen;
        seen = {t_short, t_ia, t_ib, t_i0, t_cm1, t_cm2};
        checks++;
        if (seen !== expected) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %t, %s: enables %b, expected %b", $time, where, seen, expected);
        end
    endtask

    // PIN SEQUENCES
    // One tck period, starting 1 ns after a falling edge, where the tester moves tdi and tld.
    task automatic rising_edge();
        tck = 1'b1;
        if (trst_n === 1'b1) begin
            if (tld)
                expected = enables_of(pending_code());
            else
                sent.push_back(tdi);
        end
        #1 check("after a rising edge");
    endtask

    task automatic falling_edge();
        tck = 1'b0;
        #1 check("after a falling edge");
    endtask

    task automatic cycle(logic data, logic load);
        tdi = data;
        tld = load;
        #(HALF - 1);
        rising_edge();
        #(HALF - 1);
        falling_edge();
    endtask

    task automatic send_code(logic [3:0] code);
        for (int bit_index = 3; bit_index >= 0; bit_index--)
            cycle(code[bit_index], 1'b0);
    endtask

    task automatic load_code(logic [3:0] code);
        send_code(code);
        cycle(draw(2), 1'b1);
    endtask

    task automatic assert_reset();
        trst_n = 1'b0;
        sent.delete();
        expected = 6'b000000;
        #1 check("after trst_n falls");
    endtask

    task automatic release_reset();
        trst_n = 1'b1;
        #1 check("after trst_n rises");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // RESET AT START
        #(HALF);
        assert_reset();
        #(HALF);
        release_reset();

        // EVERY CODE
        for (int code = 0; code < 16; code++)
            load_code(code[3:0]);

        // THE NOTE'S EXAMPLE
        load_code(4'b0001);
        if (expected !== 6'b010000)
            $fatal(1, "the reference does not route Ia/4 alone for 0001");

        // BACK-TO-BACK LOADS
        // Each code follows the last load edge directly, and a second load edge repeats it.
        for (int code = 15; code >= 0; code--) begin
            load_code(code[3:0]);
            cycle(1'b0, 1'b1);
        end

        // TLD HELD HIGH OVER SEVERAL EDGES WHILE TDI TOGGLES
        send_code(4'b1100);
        for (int edge_count = 0; edge_count < 6; edge_count++)
            cycle(edge_count % 2, 1'b1);
        send_code(4'b0010);
        for (int edge_count = 0; edge_count < 6; edge_count++)
            cycle((edge_count + 1) % 2, 1'b1);

        // RESET MID-SHIFT, BETWEEN EDGES
        load_code(4'b1011);
        cycle(1'b1, 1'b0);
        cycle(1'b1, 1'b0);
        #(HALF / 2);
        assert_reset();
        #(HALF);
        release_reset();
        cycle(1'b0, 1'b0);
        cycle(1'b1, 1'b0);
        cycle(1'b0, 1'b1);

        // RESET RELEASED 2 NS BEFORE A RISING EDGE, WHICH THEN SHIFTS
        load_code(4'b1100);
        send_code(4'b0101);
        tdi = 1'b1;
        tld = 1'b0;
        assert_reset();
        #(HALF - 5);
        release_reset();
        #2;
        rising_edge();
        #(HALF - 1);
        falling_edge();
        cycle(1'b0, 1'b0);
        cycle(1'b0, 1'b1);

        // RESET RELEASED 2 NS AFTER A RISING EDGE, WHICH IS THEN IGNORED
        load_code(4'b1101);
        send_code(4'b0100);
        tdi = 1'b1;
        tld = 1'b1;
        assert_reset();
        #(HALF - 2);
        rising_edge();
        #1;
        release_reset();
        #(HALF - 3);
        falling_edge();
        cycle(1'b0, 1'b1);

        // FIXED-SEED RANDOM SEQUENCE
        // A load one cycle in four, and a reset pulse between edges one cycle in sixty, on average.
        for (int cycle_count = 0; cycle_count < RANDOM_CYCLES; cycle_count++) begin
            if (draw(60) == 0) begin
                assert_reset();
                #(HALF / 2);
                release_reset();
            end
            cycle(draw(2), draw(4) == 0);
        end

        if (checks < MIN_CHECKS) begin
            $display("FAIL: only %0d checks ran", checks);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
