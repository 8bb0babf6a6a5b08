`timescale 1ps/1ps

module edge4_model (
  input  [2:0] D0, D1, D2, D3,
  input        CLK,
  output [2:0] Q0, Q1, Q2, Q3,
  output       CLKO
);
  parameter EXCHANGE = 0;

  wire [2:0] lane0, lane1, lane2, lane3;
  buf b00 (lane0[0], D0[0]), b01 (lane0[1], D0[1]), b02 (lane0[2], D0[2]);
  buf b10 (lane1[0], D1[0]), b11 (lane1[1], D1[1]), b12 (lane1[2], D1[2]);
  buf b20 (lane2[0], D2[0]), b21 (lane2[1], D2[1]), b22 (lane2[2], D2[2]);
  buf b30 (lane3[0], D3[0]), b31 (lane3[1], D3[1]), b32 (lane3[2], D3[2]);
  buf bc (CLKO, CLK);

  assign Q0 = lane0;
  assign Q1 = EXCHANGE ? lane2 : lane1;
  assign Q2 = EXCHANGE ? lane1 : lane2;
  assign Q3 = lane3;
endmodule

module case3;
  reg  [12:0] stimulus;
  wire [12:0] clean, exchanged;

  edge4_model #(.EXCHANGE(0)) u_clean (
    .D0(stimulus[2:0]), .D1(stimulus[5:3]), .D2(stimulus[8:6]), .D3(stimulus[11:9]),
    .CLK(stimulus[12]),
    .Q0(clean[2:0]), .Q1(clean[5:3]), .Q2(clean[8:6]), .Q3(clean[11:9]), .CLKO(clean[12])
  );
  edge4_model #(.EXCHANGE(1)) u_exchanged (
    .D0(stimulus[2:0]), .D1(stimulus[5:3]), .D2(stimulus[8:6]), .D3(stimulus[11:9]),
    .CLK(stimulus[12]),
    .Q0(exchanged[2:0]), .Q1(exchanged[5:3]), .Q2(exchanged[8:6]), .Q3(exchanged[11:9]),
    .CLKO(exchanged[12])
  );

  // pin order D0[0] D0[1] D0[2] D1[0] .. D3[2] CLK, one 4-bit code a pin
  reg [3:0] code [0:12];
  initial begin
    code[0]  = 4'b0001; code[1]  = 4'b1110; code[2]  = 4'b1001;
    code[3]  = 4'b0010; code[4]  = 4'b1100; code[5]  = 4'b1010;
    code[6]  = 4'b0100; code[7]  = 4'b0011; code[8]  = 4'b0101;
    code[9]  = 4'b1000; code[10] = 4'b0110; code[11] = 4'b1011;
    code[12] = 4'b0111;
  end

  integer errors_clean, errors_exchanged, step, pin;

  task apply (input [12:0] word);
    begin
      stimulus = word;
      #100;
      if (clean !== stimulus) errors_clean = errors_clean + 1;
      if (exchanged !== stimulus) errors_exchanged = errors_exchanged + 1;
    end
  endtask

  function [12:0] distinct_vector (input integer k);
    integer i;
    begin
      for (i = 0; i < 13; i = i + 1) distinct_vector[i] = code[i][3 - k];
    end
  endfunction

  initial begin
    #1;

    // all lanes together
    errors_clean = 0;
    errors_exchanged = 0;
    apply(13'h0000);
    apply(13'h1fff);
    apply(13'h0000);
    $display("vectors together steps 3 clean_mismatches %0d exchanged_mismatches %0d",
             errors_clean, errors_exchanged);

    // distinct codes, applied once round the cycle
    errors_clean = 0;
    errors_exchanged = 0;
    for (step = 0; step < 5; step = step + 1) apply(distinct_vector(step % 4));
    $display("vectors distinct steps 5 clean_mismatches %0d exchanged_mismatches %0d",
             errors_clean, errors_exchanged);

    for (step = 0; step < 4; step = step + 1)
      $display("vector %0d %013b", step, distinct_vector(step));
    $finish;
  end
endmodule
