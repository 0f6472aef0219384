// Real-number model of the Volrin 64 x 4 SRAM macro, with timing, energy and leakage from block simulations.
`timescale 1ns / 1ps

module volrin_model (
  input  logic       CLK, CE, WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  input  logic       SLEEP,
  output logic [3:0] Q
);
  logic [3:0] memory [0:63];   // the stored words; testbenches may read and write it hierarchically
  real energy_pj;              // energy drawn from VDD since time 0 (reads, writes, standby, sleep)

  // PARAMETERS
  // Defaults from the block simulations at tt, replaced line by line from +volrin_params=FILE.
  real vdd_v               = 1.80;
  real setup_ns            = 1.0;
  real hold_ns             = 0.5;
  real clock_latch_ns      = 0.344;   // CLK to WLEN, clock buffer and input latches
  real decode_wordline_ns  = 0.245;   // WLEN to the far wordline
  real replica_sae_ns      = 0.396;   // wordline to SAE through the replica column
  real amplifier_q_ns      = 1.338;   // SAE to Q through the amplifier and output latch
  real access_end_ns       = 2.324;   // CLK to IDLE high, the access in flight
  real hold_delay_ns       = 5.683;   // SLEEP fall to the release of HOLD, always-on delay
  real clock_low_ns        = 7.821;   // low time after the delay that counts as a stopped clock
  real sleep_entry_ns      = 0.683;   // IDLE high to HOLD high
  real read_pj             = 6.735;
  real write_pj            = 6.622;
  real idle_cycle_pj       = 0.364;   // a rising CLK edge with CE low
  real standby_ua          = 2.0;
  real sleep_ua            = 0.028;

  // derived
  real access_ns;
  real sense_ns;

  // STATE
  logic asleep = 1'b0;     // HOLD
  logic released = 1'b1;   // the always-on delay after SLEEP fell has run out
  logic in_flight = 1'b0;
  int   access_id = 0;     // numbers the accesses, so a late event of an old one is dropped
  int   reads = 0, writes = 0;
  int   timing_violations = 0;
  logic entering = 1'b0;   // SLEEP taken, waiting for the access in flight before HOLD rises
  realtime last_settle = 0;
  realtime last_clock_rise = -1.0e9;
  realtime last_change_ce = -1.0e9, last_change_we = -1.0e9;
  realtime last_change_a = -1.0e9, last_change_d = -1.0e9;
  logic [5:0] present_a = 6'd0, previous_a = 6'd0;   // A now and before its last change
  logic cycle_ce = 1'b0, cycle_we = 1'b0;             // latched at the last rising CLK edge
  logic [5:0] cycle_a = 6'd0;
  logic cycle_violated = 1'b0;

  // PARAMETER FILE
  function automatic void load_parameters(string file);
    int handle, count;
    logic [8*32:1] name;  // parameter name
    real value;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "volrin_model: cannot open parameter file %s", file);
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count != 2) begin
        if ($feof(handle) && count <= 0) break;
        $fatal(1, "volrin_model: unreadable line in %s", file);
      end
      case (name)
        "vdd_v":              vdd_v = value;
        "setup_ns":           setup_ns = value;
        "hold_ns":            hold_ns = value;
        "clock_latch_ns":     clock_latch_ns = value;
        "decode_wordline_ns": decode_wordline_ns = value;
        "replica_sae_ns":     replica_sae_ns = value;
        "amplifier_q_ns":     amplifier_q_ns = value;
        "access_end_ns":      access_end_ns = value;
        "hold_delay_ns":      hold_delay_ns = value;
        "clock_low_ns":       clock_low_ns = value;
        "sleep_entry_ns":     sleep_entry_ns = value;
        "read_pj":            read_pj = value;
        "write_pj":           write_pj = value;
        "idle_cycle_pj":      idle_cycle_pj = value;
        "standby_ua":         standby_ua = value;
        "sleep_ua":           sleep_ua = value;
        default: $fatal(1, "volrin_model: unknown parameter %0s in %s", name, file);
      endcase
    end
    $fclose(handle);
  endfunction

  // ENERGY
  // Leakage is integrated up to now at the current mode's current before any
  // change of mode, and one access's energy is added at its edge.
  function automatic void settle();
    real current_ua;
    current_ua = asleep ? sleep_ua : standby_ua;
    energy_pj = energy_pj + vdd_v * current_ua * ($realtime - last_settle) * 1.0e-3;
    last_settle = $realtime;
  endfunction

  initial begin
    string file;
    if ($value$plusargs("volrin_params=%s", file)) load_parameters(file);
    sense_ns = clock_latch_ns + decode_wordline_ns + replica_sae_ns;
    access_ns = sense_ns + amplifier_q_ns;
    energy_pj = 0.0;
    Q = 4'b0000;
  end

  // INPUT HISTORY
  always @(CE) begin
    last_change_ce = $realtime;
    check_hold("CE");
  end

  always @(WE) begin
    last_change_we = $realtime;
    check_hold("WE");
  end

  always @(A) begin
    previous_a = present_a;
    present_a = A;
    last_change_a = $realtime;
    check_hold("A");
  end

  always @(D) begin
    last_change_d = $realtime;
    check_hold("D");
  end

  function automatic logic may_write(logic ce, logic we);
    return (ce !== 1'b0) && (we !== 1'b0);
  endfunction

  // An input that moves inside the hold window spoils the access taken at the edge.
  function automatic void check_hold(logic [8*2:1] pin);
    if (asleep || cycle_violated) return;
    if ($realtime - last_clock_rise >= hold_ns) return;
    if (cycle_ce === 1'b0 && pin != "CE") return;
    if (cycle_we === 1'b0 && pin == "D") return;
    $display("%t volrin_model: hold violation on %0s", $realtime, pin);
    spoil_cycle();
  endfunction

  // Q and the written word of the current access become unknown.
  function automatic void spoil_cycle();
    timing_violations = timing_violations + 1;
    cycle_violated = 1'b1;
    if (may_write(cycle_ce, cycle_we) || may_write(CE, WE)) begin
      memory[cycle_a] = 4'bxxxx;
      if (!$isunknown(A)) memory[A] = 4'bxxxx;
    end
    Q = 4'bxxxx;
  endfunction

  // ACCESS
  always @(posedge CLK) begin
    logic violated;
    settle();
    last_clock_rise = $realtime;
    if (!asleep && !entering) begin
      access_id = access_id + 1;
      cycle_ce = CE;
      cycle_we = WE;
      cycle_a = A;
      cycle_violated = 1'b0;
      violated = $realtime - last_change_ce < setup_ns ||
                 (CE !== 1'b0 && ($realtime - last_change_we < setup_ns ||
                                  $realtime - last_change_a < setup_ns ||
                                  $realtime - last_change_d < setup_ns && WE !== 1'b0)) ||
                 $isunknown(CE) || (CE === 1'b1 && ($isunknown({WE, A}) || (WE === 1'b1 && $isunknown(D))));
      if (violated) begin
        $display("%t volrin_model: setup violation or unknown input at a rising CLK edge", $realtime);
        in_flight = 1'b1;
        spoil_cycle();
        if (!$isunknown(previous_a) && may_write(CE, WE) && $realtime - last_change_a < setup_ns)
          memory[previous_a] = 4'bxxxx;
        energy_pj = energy_pj + (read_pj > write_pj ? read_pj : write_pj);
        fork finish_access(access_id); join_none
      end else if (CE === 1'b1) begin
        in_flight = 1'b1;
        if (WE === 1'b1) begin
          memory[A] = D;
          writes = writes + 1;
          energy_pj = energy_pj + write_pj;
        end else begin
          reads = reads + 1;
          energy_pj = energy_pj + read_pj;
          fork read_word(access_id, A); join_none
        end
        fork finish_access(access_id); join_none
      end else begin
        energy_pj = energy_pj + idle_cycle_pj;
      end
    end
  end

  // Q keeps the previous word until SAE, is unknown until the access time and
  // then carries the word read.
  task automatic read_word(int id, logic [5:0] address);
    #(sense_ns);
    if (id != access_id || asleep) return;
    Q = 4'bxxxx;
    #(access_ns - sense_ns);
    if (id != access_id || asleep || cycle_violated) return;
    Q = memory[address];
  endtask

  task automatic finish_access(int id);
    #(access_end_ns);
    if (id == access_id) in_flight = 1'b0;
  endtask

  // SLEEP
  // The power switch samples SLEEP at each falling CLK edge. Once it is taken
  // no access starts, the access in flight runs whole, and HOLD rises
  // sleep_entry_ns after it has ended. A clock that stays low through
  // clock_low_ns with SLEEP high counts as stopped, and SLEEP is then taken
  // without an edge.
  // HOLD falls on the first falling CLK edge after the always-on delay from
  // the falling SLEEP.
  task automatic enter_sleep();
    entering = 1'b1;
    forever begin
      wait (!in_flight || SLEEP !== 1'b1);
      if (SLEEP !== 1'b1) break;
      #(sleep_entry_ns);
      if (SLEEP !== 1'b1 || asleep) break;
      // an access taken at an edge during the entry runs whole first
      if (!in_flight) begin
        settle();
        asleep = 1'b1;
        access_id = access_id + 1;
        Q = 4'b0000;
        break;
      end
    end
    entering = 1'b0;
  endtask

  task automatic sleep_on_stopped_clock(realtime rise_before);
    #(clock_low_ns);
    if (!asleep && !entering && SLEEP === 1'b1 && CLK === 1'b0 && last_clock_rise == rise_before) enter_sleep();
  endtask

  always @(posedge SLEEP) begin
    released = 1'b0;
    if (CLK === 1'b0 && !asleep) fork sleep_on_stopped_clock(last_clock_rise); join_none
  end

  always @(negedge CLK) begin
    if (SLEEP === 1'b1 && !asleep && !entering) fork enter_sleep(); join_none
  end

  always @(negedge SLEEP) begin
    #(hold_delay_ns);
    if (!SLEEP) begin
      released = 1'b1;
      if (CLK === 1'b0) fork wake_on_stopped_clock(last_clock_rise); join_none
    end
  end

  always @(negedge CLK) begin
    if (asleep && released && !SLEEP) wake_up();
  end

  // A clock that stays low through the detector's time after the delay also releases HOLD.
  task automatic wake_on_stopped_clock(realtime rise_before);
    #(clock_low_ns);
    if (asleep && released && !SLEEP && CLK === 1'b0 && last_clock_rise == rise_before) wake_up();
  endtask

  function automatic void wake_up();
    settle();
    asleep = 1'b0;
  endfunction
endmodule
