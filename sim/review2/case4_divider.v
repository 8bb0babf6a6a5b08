`timescale 1ps/1ps

module divider_model (input CLK, output reg CLKO2);
  parameter START = 1'b0;
  initial CLKO2 = START;
  always @(posedge CLK) CLKO2 <= ~CLKO2;
endmodule

// Same divider with no initial value, as a model without the start state.
module divider_unset (input CLK, output reg CLKO2);
  always @(posedge CLK) CLKO2 <= ~CLKO2;
endmodule

module case4;
  parameter integer HALF_PERIOD = 50;
  reg clock = 1'b0;
  wire from_zero, from_one, unset;

  divider_model #(.START(1'b0)) u_zero (clock, from_zero);
  divider_model #(.START(1'b1)) u_one (clock, from_one);
  divider_unset u_unset (clock, unset);

  integer edge_index = 0;
  integer fixed_errors [0:2];
  integer agnostic_errors [0:2];
  reg [2:0] phase;
  wire [2:0] divided = {unset, from_one, from_zero};
  integer k;

  initial for (k = 0; k < 3; k = k + 1) begin
    fixed_errors[k] = 0;
    agnostic_errors[k] = 0;
  end

  always #HALF_PERIOD clock = ~clock;

  // The fixed-phase check expects CLKO2 high after odd CLK edges, as a check
  // written against one start state would. The phase-agnostic check takes the
  // phase from the first edge, requires it to be 0 or 1, and then a toggle per edge.
  always @(posedge clock) begin
    edge_index = edge_index + 1;
    #1;
    for (k = 0; k < 3; k = k + 1) begin
      if (divided[k] !== edge_index[0]) fixed_errors[k] = fixed_errors[k] + 1;
      if (edge_index == 1) begin
        phase[k] = divided[k];
        if (divided[k] !== 1'b0 && divided[k] !== 1'b1) agnostic_errors[k] = agnostic_errors[k] + 1;
      end else if (divided[k] !== (phase[k] ^ !edge_index[0])) begin
        agnostic_errors[k] = agnostic_errors[k] + 1;
      end
    end
    $display("edge %0d start0 %b start1 %b unset %b", edge_index, from_zero, from_one, unset);

    if (edge_index == 6) begin
      $display("check fixed_phase start0_errors %0d start1_errors %0d unset_errors %0d",
               fixed_errors[0], fixed_errors[1], fixed_errors[2]);
      $display("check phase_agnostic start0_errors %0d start1_errors %0d unset_errors %0d",
               agnostic_errors[0], agnostic_errors[1], agnostic_errors[2]);
      $finish;
    end
  end
endmodule
