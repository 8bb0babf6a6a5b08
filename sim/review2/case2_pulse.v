`timescale 1ps/1ps

module path_default (input a, output y);
  buf (y, a);
  specify
    (a => y) = 150;
  endspecify
endmodule

module path_no_reject (input a, output y);
  buf (y, a);
  specify
    specparam PATHPULSE$ = (0, 0);
    (a => y) = 150;
  endspecify
endmodule

module assign_delay (input a, output y);
  assign #150 y = a;
endmodule

module gate_delay (input a, output y);
  buf #150 (y, a);
endmodule

// The rise and fall delays of one path must differ by less than the shortest
// pulse, or a late rise lands after an early fall and the output sticks.
module transport (input a, output reg y);
  parameter integer RISE = 150;
  parameter integer FALL = 146;
  initial y = 1'b0;
  always @(posedge a) y <= #RISE 1'b1;
  always @(negedge a) y <= #FALL 1'b0;
endmodule

module rise_counter (input y);
  integer rises = 0;
  integer first = -1;
  reg last = 1'bx;
  initial #1 last = y;
  always @(y) begin
    if (y === 1'b1 && last === 1'b0) begin
      rises = rises + 1;
      if (first < 0) first = $time;
    end
    last = y;
  end
endmodule

module case2;
  parameter integer HALF_PERIOD = 50;
  parameter integer STOP = 2000;
  reg clock = 1'b0;
  always #HALF_PERIOD clock = ~clock;

  wire [4:0] y;
  path_default u_path_default (clock, y[0]);
  path_no_reject u_path_no_reject (clock, y[1]);
  assign_delay u_assign_delay (clock, y[2]);
  gate_delay u_gate_delay (clock, y[3]);
  transport u_transport (clock, y[4]);

  rise_counter c_clock (clock);
  rise_counter c0 (y[0]);
  rise_counter c1 (y[1]);
  rise_counter c2 (y[2]);
  rise_counter c3 (y[3]);
  rise_counter c4 (y[4]);

  initial begin
    #STOP;
    $display("input rises %0d", c_clock.rises);
    $display("form path_default rises %0d lag_ps %0d", c0.rises, c0.first - c_clock.first);
    $display("form path_no_reject rises %0d lag_ps %0d", c1.rises, c1.first - c_clock.first);
    $display("form assign_delay rises %0d lag_ps %0d", c2.rises, c2.first - c_clock.first);
    $display("form gate_delay rises %0d lag_ps %0d", c3.rises, c3.first - c_clock.first);
    $display("form transport rises %0d lag_ps %0d", c4.rises, c4.first - c_clock.first);
    $finish;
  end
endmodule
