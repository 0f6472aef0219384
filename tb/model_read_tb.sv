// Drives the model from a list of timed pin events and records Q and the energy.
`timescale 1ns / 1ps

module model_read_tb;
  logic       CLK = 0, CE = 0, WE = 0, SLEEP = 0;
  logic [5:0] A = 0;
  logic [3:0] D = 0;
  wire  [3:0] Q;

  volrin_model dut (.CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .SLEEP(SLEEP), .Q(Q));

  int trace;
  longint now_ps;

  // TRACE
  always @(Q) $fdisplay(trace, "q %0d %b", $realtime * 1000.0, Q);
  always @(negedge CLK) begin
    dut.settle();
    $fdisplay(trace, "energy %0d %.6f", $realtime * 1000.0, dut.energy_pj);
  end

  // Lines of the event file: "mem ADDRESS WORD" presets a word, "at PS PIN VALUE"
  // sets a pin at a time in ps, "end PS" closes the run.
  initial begin
    string events_file, trace_file;
    logic [8*16:1] kind, pin;  // words of the event file
    int handle, count, address, word, value;
    longint at_ps;
    if (!$value$plusargs("events=%s", events_file)) $fatal(1, "model_read_tb: no +events=FILE");
    if (!$value$plusargs("trace=%s", trace_file)) $fatal(1, "model_read_tb: no +trace=FILE");
    handle = $fopen(events_file, "r");
    if (handle == 0) $fatal(1, "model_read_tb: cannot open %s", events_file);
    trace = $fopen(trace_file, "w");
    now_ps = 0;
    #0;
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s", kind);
      if (count != 1) break;
      if (kind == "mem") begin
        if ($fscanf(handle, "%d %d\n", address, word) != 2) $fatal(1, "model_read_tb: bad mem line");
        dut.memory[address] = word[3:0];
      end else if (kind == "at") begin
        if ($fscanf(handle, "%d %s %d\n", at_ps, pin, value) != 3) $fatal(1, "model_read_tb: bad at line");
        if (at_ps < now_ps) $fatal(1, "model_read_tb: events out of order at %0d ps", at_ps);
        #((at_ps - now_ps) / 1000.0);
        now_ps = at_ps;
        case (pin)
          "CLK":   CLK = value[0];
          "CE":    CE = value[0];
          "WE":    WE = value[0];
          "SLEEP": SLEEP = value[0];
          "A0": A[0] = value[0];
          "A1": A[1] = value[0];
          "A2": A[2] = value[0];
          "A3": A[3] = value[0];
          "A4": A[4] = value[0];
          "A5": A[5] = value[0];
          "D0": D[0] = value[0];
          "D1": D[1] = value[0];
          "D2": D[2] = value[0];
          "D3": D[3] = value[0];
          default: $fatal(1, "model_read_tb: unknown pin %0s", pin);
        endcase
      end else if (kind == "end") begin
        if ($fscanf(handle, "%d\n", at_ps) != 1) $fatal(1, "model_read_tb: bad end line");
        #((at_ps - now_ps) / 1000.0);
        dut.settle();
        $fdisplay(trace, "energy %0d %.6f", $realtime * 1000.0, dut.energy_pj);
        $fdisplay(trace, "reads %0d", dut.reads);
        $fdisplay(trace, "writes %0d", dut.writes);
        $fdisplay(trace, "timing_violations %0d", dut.timing_violations);
        $fdisplay(trace, "access_ns %.6f", dut.access_ns);
        $fdisplay(trace, "done");
        $fclose(trace);
        $finish;
      end else begin
        $fatal(1, "model_read_tb: unknown line kind %0s", kind);
      end
    end
    $fatal(1, "model_read_tb: the event file has no end line");
  end
endmodule
