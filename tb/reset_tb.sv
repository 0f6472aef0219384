`timescale 1ns/1ps
module reset_tb;

  localparam real PERIOD = 10.0;
  localparam int OUTPUT_BITS = 22;

  // PINS
  // RST_N and TEST start unknown, as at power-up, and the user side is driven.
  logic       CLK = 1'b0;
  logic       RST_N, TEST;
  logic       CE = 1'b1, WE = 1'b0, SLEEP = 1'b0;
  logic [5:0] A = 6'h2d;
  logic [3:0] D = 4'h6;
  logic [3:0] MEM_Q = 4'h0;
  logic       MEM_CE, MEM_WE, MEM_SLEEP;
  logic [5:0] MEM_A;
  logic [3:0] MEM_D;
  logic       BUSY, DONE, FAIL;
  logic [5:0] FAIL_ADDR;

  always #(PERIOD / 2) CLK = ~CLK;

  volrin_bist #(.WORDS(64)) controller (.*);

  // UNKNOWN CHECK
  // Every output bit that is ever X or Z counts once.
  logic [OUTPUT_BITS-1:0] outputs, unknown = '0;
  int checks = 0;

  assign outputs = {MEM_CE, MEM_WE, MEM_SLEEP, MEM_A, MEM_D, BUSY, DONE, FAIL, FAIL_ADDR};

  task automatic check_outputs;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    checks++;
  endtask

  task automatic check_cycles(input int count);
    repeat (count) begin
      @(posedge CLK) #1 check_outputs();
      @(negedge CLK) #1 check_outputs();
    end
  endtask

  // POWER-UP
  initial begin
    int unknown_count;

    #0.1 RST_N = 1'b0;
    #2 check_outputs();
    check_cycles(2);
    #3 TEST = 1'b0;
    check_cycles(2);
    #3 RST_N = 1'b1;
    check_cycles(8);

    // a test after reset, with the memory reading zeros
    #3 TEST = 1'b1;
    check_cycles(40);

    // reset again in the middle of that test
    #2 RST_N = 1'b0;
    #1 check_outputs();
    check_cycles(2);
    #3 RST_N = 1'b1;
    check_cycles(4);

    unknown_count = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) unknown_count += unknown[bit_index];
    $display("unknown output bits (MEM_CE MEM_WE MEM_SLEEP MEM_A MEM_D BUSY DONE FAIL FAIL_ADDR): %b", unknown);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
