// March C- self-test controller for the Volrin macro.
`timescale 1ns / 1ps
module volrin_bist #(parameter int WORDS = 64) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST,
  input  logic       CE, WE, SLEEP,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic       MEM_CE, MEM_WE, MEM_SLEEP,
  output logic [5:0] MEM_A,
  output logic [3:0] MEM_D,
  input  logic [3:0] MEM_Q,
  output logic       BUSY, DONE, FAIL,
  output logic [5:0] FAIL_ADDR
);

  localparam logic [5:0] LAST = 6'(WORDS - 1);

  typedef enum logic [1:0] {IDLE, WAIT, RUN, FLUSH} state_t;

  // START SYNCHRONISER AND EDGE
  logic [2:0] test_sync;
  logic       start;

  // The synchroniser resets to ones, so a TEST held high through reset is not
  // taken as a rising edge once reset is released.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) test_sync <= '1;
    else        test_sync <= {test_sync[1:0], TEST};

  assign start = test_sync[1] & ~test_sync[2];

  // SEQUENCER
  state_t     state;
  logic [1:0] wait_count;
  logic [2:0] element;   // march element 0 to 5
  logic       phase;     // second operation of a read-write pair
  logic [5:0] address;

  logic pair, down, reading, write_value, read_value, last_address, last_operation;
  logic error, done_next;

  assign pair           = element != 3'd0 && element != 3'd5;
  assign down           = element >= 3'd3;
  assign reading        = pair ? ~phase : element == 3'd5;
  assign write_value    = element == 3'd1 || element == 3'd3;
  assign read_value     = element == 3'd2 || element == 3'd4;
  assign last_address   = down ? address == 6'd0 : address == LAST;
  assign last_operation = element == 3'd5 && last_address;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state      <= IDLE;
      wait_count <= '0;
      element    <= '0;
      phase      <= 1'b0;
      address    <= '0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state      <= WAIT;
            wait_count <= '0;
          end
        // Four idle cycles before the first write let a macro that was asleep
        // wake, which takes up to 28.7 ns at ss_cold.
        WAIT: begin
          wait_count <= wait_count + 2'd1;
          if (wait_count == 2'd3) begin
            state   <= RUN;
            element <= '0;
            phase   <= 1'b0;
            address <= '0;
          end
        end
        RUN:
          if (pair && !phase) phase <= 1'b1;
          else begin
            phase <= 1'b0;
            if (last_operation) state <= FLUSH;
            else if (last_address) begin
              element <= element + 3'd1;
              address <= (element >= 3'd2) ? LAST : 6'd0;
            end else address <= down ? address - 6'd1 : address + 6'd1;
          end
        FLUSH:
          if (done_next) state <= IDLE;
        default: state <= IDLE;
      endcase
    end

  // FALLING-EDGE MACRO DRIVE
  // The macro takes its inputs on the rising edge, so the test side changes
  // them half a period away from it.
  logic       drive;
  logic       test_ce, test_we;
  logic [5:0] test_address;
  logic [3:0] test_data;
  logic       issue_read, issue_value, issue_last;   // compare stage one

  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      drive        <= 1'b0;
      test_ce      <= 1'b0;
      test_we      <= 1'b0;
      test_address <= '0;
      test_data    <= '0;
      issue_read   <= 1'b0;
      issue_value  <= 1'b0;
      issue_last   <= 1'b0;
    end else begin
      drive        <= state != IDLE;
      test_ce      <= state == RUN;
      test_we      <= state == RUN && !reading;
      test_address <= address;
      test_data    <= {4{write_value}};
      issue_read   <= state == RUN && reading;
      issue_value  <= read_value;
      issue_last   <= state == RUN && last_operation;
    end

  assign MEM_CE    = drive ? test_ce : CE;
  assign MEM_WE    = drive ? test_we : WE;
  assign MEM_A     = drive ? test_address : A;
  assign MEM_D     = drive ? test_data : D;
  assign MEM_SLEEP = SLEEP & ~drive;

  // COMPARE
  // A read taken at one rising edge is compared with MEM_Q at the next one.
  logic       check_read, check_value, check_last;   // compare stage two
  logic [5:0] check_address;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      check_read    <= 1'b0;
      check_value   <= 1'b0;
      check_last    <= 1'b0;
      check_address <= '0;
    end else begin
      check_read    <= issue_read;
      check_value   <= issue_value;
      check_last    <= issue_last;
      check_address <= test_address;
    end

  assign error     = check_read & (MEM_Q != {4{check_value}});
  assign done_next = check_last;

  // RESULTS
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      BUSY      <= 1'b0;
      DONE      <= 1'b0;
      FAIL      <= 1'b0;
      FAIL_ADDR <= '0;
    end else if (state == IDLE && start) begin
      BUSY      <= 1'b1;
      DONE      <= 1'b0;
      FAIL      <= 1'b0;
      FAIL_ADDR <= '0;
    end else begin
      FAIL <= FAIL | error;
      if (error && !FAIL) FAIL_ADDR <= check_address;
      if (done_next) begin
        BUSY <= 1'b0;
        DONE <= 1'b1;
      end
    end

endmodule
