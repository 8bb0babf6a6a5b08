// Register stages of kit flip-flops around the data lane bislice_lane3
module bislice_block (
    input  wire       clk,
    input  wire [2:0] d,
    output wire [2:0] q
);

    reg  [2:0] launch;
    reg  [2:0] capture;
    wire [2:0] lane_q;

    always @(posedge clk) launch <= d;

    bislice_lane3 u_lane (
        .D(launch),
        .Q(lane_q)
    );

    always @(posedge clk) capture <= lane_q;

    assign q = capture;

endmodule
