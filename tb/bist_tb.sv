`timescale 1ns/1ps
module bist_tb;

  parameter int WORDS = 64;
  localparam real PERIOD = 10.0;
  localparam int OPERATIONS = 10 * WORDS;

  // CLOCK AND PINS
  logic       CLK = 1'b0;
  logic       RST_N = 1'b1, TEST = 1'b0;
  logic       CE = 1'b0, WE = 1'b0, SLEEP = 1'b0;
  logic [5:0] A = 6'h15;
  logic [3:0] D = 4'ha;
  logic       MEM_CE, MEM_WE, MEM_SLEEP;
  logic [5:0] MEM_A, MODEL_A;
  logic [3:0] MEM_D, MEM_Q;
  logic       BUSY, DONE, FAIL;
  logic [5:0] FAIL_ADDR;

  always #(PERIOD / 2) CLK = ~CLK;

  volrin_bist #(.WORDS(WORDS)) controller (.*);

  fault_shim shim (.CLK, .CE(MEM_CE), .WE(MEM_WE), .SLEEP(MEM_SLEEP), .A(MEM_A), .D(MEM_D), .MODEL_A);

  volrin_model memory_model (.CLK, .CE(MEM_CE), .WE(MEM_WE), .A(MODEL_A), .D(MEM_D), .SLEEP(MEM_SLEEP), .Q(MEM_Q));

  // OPERATION COUNT AND PIN TIMING
  // The macro needs 1.0 ns of setup and 0.5 ns of hold, so every change of
  // a driven pin closer than that to a rising edge is counted.
  int    operations, timing_errors;
  realtime last_change = -100.0, last_rise = -100.0;

  always @(MEM_CE or MEM_WE or MEM_SLEEP or MEM_A or MEM_D) begin
    if (BUSY && $realtime - last_rise < 0.5) timing_errors++;
    last_change = $realtime;
  end

  always @(posedge CLK) begin
    if (BUSY && $realtime - last_change < 1.0) timing_errors++;
    if (BUSY && MEM_SLEEP !== 1'b0) timing_errors++;
    if (BUSY && MEM_CE === 1'b1) operations++;
    last_rise = $realtime;
  end

  // STEPS
  task automatic cycles(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // TEST is asynchronous, so it moves 3 ns after a rising edge.
  task automatic start_test;
    @(posedge CLK);
    #3 TEST = 1'b0;
    cycles(2);
    #3 TEST = 1'b1;
    operations = 0;
  endtask

  task automatic wait_done(output bit finished);
    finished = 1'b0;
    for (int cycle = 0; cycle < OPERATIONS + 40; cycle++) begin
      @(posedge CLK);
      if (DONE === 1'b1) begin
        finished = 1'b1;
        break;
      end
    end
    cycles(3);
  endtask

  function automatic bit idle_outputs;
    return BUSY === 1'b0 && DONE === 1'b0 && FAIL === 1'b0 && FAIL_ADDR === 6'd0 &&
           MEM_CE === CE && MEM_WE === WE && MEM_SLEEP === SLEEP && MEM_A === A && MEM_D === D;
  endfunction

  // ONE CASE
  task automatic run_case(input logic [8*24-1:0] name, input logic [8*16-1:0] fault,
                          input logic [8*16-1:0] scenario, input int init, input int victim,
                          input int victim_bit, input int aggressor, input int aggressor_bit,
                          input int want_done, input int want_fail, input int want_address,
                          output bit miss);
    bit finished, sequence_ok;
    int kind;
    string note;

    sequence_ok = 1'b1;
    kind = shim.kind_of(fault);
    if (kind < 0) $fatal(1, "unknown fault %0s in case %0s", fault, name);
    if (scenario != "plain" && scenario != "sleep" && scenario != "reset" && scenario != "retest")
      $fatal(1, "unknown scenario %0s in case %0s", scenario, name);

    RST_N = 1'b0;
    TEST  = 1'b0;
    SLEEP = 1'b0;
    timing_errors = 0;
    cycles(2);
    for (int word = 0; word < 64; word++) memory_model.memory[word] = 4'(init);
    shim.configure(kind, victim, victim_bit, aggressor, aggressor_bit);

    // The macro sleeps until TEST rises and wakes while the controller waits.
    if (scenario == "sleep") begin
      @(negedge CLK) SLEEP = 1'b1;
      cycles(10);
    end
    @(negedge CLK) RST_N = 1'b1;
    cycles(2);
    start_test;

    if (scenario == "reset") begin
      cycles(OPERATIONS / 2);
      #2 RST_N = 1'b0;
      #1 sequence_ok = sequence_ok && idle_outputs();
      cycles(2);
      sequence_ok = sequence_ok && idle_outputs();
      @(negedge CLK) RST_N = 1'b1;
      cycles(4);
      if (BUSY !== 1'b0) sequence_ok = 1'b0;
      start_test;
    end

    if (scenario == "retest") begin
      wait_done(finished);
      if (!finished || FAIL !== 1'(kind != 0)) sequence_ok = 1'b0;
      shim.configure(0, 0, 0, 0, 0);
      start_test;
      cycles(5);
      if (DONE !== 1'b0 || BUSY !== 1'b1) sequence_ok = 1'b0;
    end

    wait_done(finished);
    SLEEP = 1'b0;

    miss = !sequence_ok || timing_errors != 0 || operations != OPERATIONS ||
           DONE !== 1'(want_done) || FAIL !== 1'(want_fail) || FAIL_ADDR !== 6'(want_address);
    note = miss ? "MISS" : "ok";
    if (!sequence_ok) note = {note, ", sequence"};
    if (timing_errors != 0) note = {note, ", pin timing"};
    $display("case %0s: fault %0s scenario %0s done %b fail %b fail_addr %0d operations %0d expected %0d %0d %0d: %0s",
             name, fault, scenario, DONE, FAIL, FAIL_ADDR, operations, want_done, want_fail,
             want_address, note);
  endtask

  // CASE FILE
  initial begin
    string path, line;
    int file, fields, cases, failures;
    logic [8*24-1:0] name;
    logic [8*16-1:0] fault, scenario;
    int init, victim, victim_bit, aggressor, aggressor_bit, want_done, want_fail, want_address;
    bit miss;

    if (!$value$plusargs("cases=%s", path)) begin
      $fatal(1, "no +cases=FILE");
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "cannot open %0s", path);
    end

    cases    = 0;
    failures = 0;
    #1;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %s %s %d %d %d %d %d %d %d %d", name, fault, scenario, init,
                       victim, victim_bit, aggressor, aggressor_bit, want_done, want_fail,
                       want_address);
      if (fields != 11) begin
        $fatal(1, "garbled case line: %0s", line);
      end
      run_case(name, fault, scenario, init, victim, victim_bit, aggressor, aggressor_bit,
               want_done, want_fail, want_address, miss);
      cases++;
      if (miss) failures++;
    end
    $fclose(file);

    $display("words = %0d", WORDS);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
