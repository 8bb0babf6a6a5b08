`timescale 1ns/1ps
module bislice_block_tb;

    localparam int CYCLES = 300;

    logic       clk = 1'b0;
    logic [2:0] d = 3'b000;
    wire  [2:0] q;
    real        period_ns = 2.0;

    bislice_block dut (.clk(clk), .d(d), .q(q));

    // Each bit carries its own sequence: PRBS-7, PRBS-9 and PRBS-11, so no
    // bit equals, inverts or trails another, and a crossed or stuck bit shows.
    logic [6:0]  prbs7  = 7'h01;
    logic [8:0]  prbs9  = 9'h0a5;
    logic [10:0] prbs11 = 11'h35c;

    function automatic logic [2:0] next_bits();
        prbs7  = {prbs7[5:0], prbs7[6] ^ prbs7[5]};
        prbs9  = {prbs9[7:0], prbs9[8] ^ prbs9[4]};
        prbs11 = {prbs11[9:0], prbs11[10] ^ prbs11[8]};
        return {prbs11[0], prbs9[0], prbs7[0]};
    endfunction

    // Clock
    initial begin
        void'($value$plusargs("period_ns=%f", period_ns));
        forever #(period_ns / 2.0) clk = ~clk;
    end

    // Watchdog
    initial begin
        #(period_ns * (CYCLES + 20));
        $display("BENCH FAIL watchdog");
        $finish;
    end

    // Stimulus on falling edges, check on falling edges two cycles later
    logic [2:0] sent [$];
    int errors = 0;
    int checked = 0;
    int differ [3];
    int rises [3];
    int falls [3];

    initial begin
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            if (sent.size() == 2) begin
                automatic logic [2:0] expected = sent.pop_front();
                checked++;
                if (q !== expected) begin
                    errors++;
                    if (errors <= 5)
                        $display("cycle %0d: q %b, expected %b", cycle, q, expected);
                end
            end
            for (int bit_index = 0; bit_index < 3; bit_index++) begin
                if (d[bit_index] != d[(bit_index + 1) % 3]) differ[bit_index]++;
            end
            begin
                automatic logic [2:0] next = next_bits();
                for (int bit_index = 0; bit_index < 3; bit_index++) begin
                    if (!d[bit_index] && next[bit_index]) rises[bit_index]++;
                    if (d[bit_index] && !next[bit_index]) falls[bit_index]++;
                end
                d = next;
            end
            sent.push_back(d);
        end

        // The sequences themselves must be distinct and toggle both ways
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if (differ[bit_index] < CYCLES / 4 || rises[bit_index] < 20 || falls[bit_index] < 20) begin
                $display("stimulus of bit %0d is too plain", bit_index);
                errors++;
            end
        end

        $display("FIGURE cycles %0d", CYCLES);
        $display("%0d words checked, %0d wrong", checked, errors);
        if (errors == 0 && checked == CYCLES - 2) $display("BENCH PASS");
        else $display("BENCH FAIL");
        $finish;
    end

endmodule
