// Self-test controller over 16 words, its ports packed into one vector each way for d_cosim.
`timescale 1ns/1ps

module cosim_top (
  input  logic [14:0] IN,    // CLK RST_N TEST CE WE A[5:0] MEM_Q[3:0]
  output logic [15:0] OUT    // MEM_CE MEM_WE MEM_A[5:0] MEM_D[3:0] MEM_SLEEP BUSY DONE FAIL
);

  logic [5:0] fail_address;

  // USER INPUTS
  // The testbench's user inputs are taken on the falling edge of CLK, as the
  // controller's own drive is. Passed straight through, their analog edges
  // made ngspice step back behind Icarus, which it reports as a time reversal.
  logic       user_ce, user_we;
  logic [5:0] user_address;

  always_ff @(negedge IN[14] or negedge IN[13])
    if (!IN[13]) {user_ce, user_we, user_address} <= '0;
    else         {user_ce, user_we, user_address} <= IN[11:4];

  // USER WRITE DATA AND SLEEP TIED OFF
  volrin_bist #(.WORDS(16)) bist (
    .CLK       (IN[14]),
    .RST_N     (IN[13]),
    .TEST      (IN[12]),
    .CE        (user_ce),
    .WE        (user_we),
    .SLEEP     (1'b0),
    .A         (user_address),
    .D         (4'd0),
    .MEM_CE    (OUT[15]),
    .MEM_WE    (OUT[14]),
    .MEM_SLEEP (OUT[3]),
    .MEM_A     (OUT[13:8]),
    .MEM_D     (OUT[7:4]),
    .MEM_Q     (IN[3:0]),
    .BUSY      (OUT[2]),
    .DONE      (OUT[1]),
    .FAIL      (OUT[0]),
    .FAIL_ADDR (fail_address)
  );

endmodule
