`timescale 1ns/1ps
module fault_shim (
  input  logic       CLK,
  input  logic       CE, WE, SLEEP,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [5:0] MODEL_A
);

  // FAULT KINDS
  localparam int NONE       = 0;
  localparam int SA0        = 1;    // stuck at 0
  localparam int SA1        = 2;    // stuck at 1
  localparam int TF_RISE    = 3;    // victim bit cannot rise
  localparam int TF_FALL    = 4;    // victim bit cannot fall
  localparam int CFIN_RISE  = 5;    // aggressor bit rising inverts the victim bit
  localparam int CFIN_FALL  = 6;
  localparam int CFID_RISE0 = 7;    // aggressor bit rising forces the victim bit to 0
  localparam int CFID_RISE1 = 8;
  localparam int CFID_FALL0 = 9;
  localparam int CFID_FALL1 = 10;
  localparam int ALIAS      = 11;   // the victim address reaches the aggressor's word

  int kind = NONE;
  int victim, victim_bit, aggressor, aggressor_bit;

  function automatic int kind_of(input logic [8*16-1:0] name);
    case (name)
      "none":       return NONE;
      "sa0":        return SA0;
      "sa1":        return SA1;
      "tf_rise":    return TF_RISE;
      "tf_fall":    return TF_FALL;
      "cfin_rise":  return CFIN_RISE;
      "cfin_fall":  return CFIN_FALL;
      "cfid_rise0": return CFID_RISE0;
      "cfid_rise1": return CFID_RISE1;
      "cfid_fall0": return CFID_FALL0;
      "cfid_fall1": return CFID_FALL1;
      "alias":      return ALIAS;
      default:      return -1;
    endcase
  endfunction

  task automatic configure(input int new_kind, input int new_victim, input int new_victim_bit,
                           input int new_aggressor, input int new_aggressor_bit);
    kind          = new_kind;
    victim        = new_victim;
    victim_bit    = new_victim_bit;
    aggressor     = new_aggressor;
    aggressor_bit = new_aggressor_bit;
    if (kind == SA0) memory_model.memory[victim][victim_bit] = 1'b0;
    if (kind == SA1) memory_model.memory[victim][victim_bit] = 1'b1;
  endtask

  // ADDRESS FAULT
  assign MODEL_A = (kind == ALIAS && A == 6'(victim)) ? 6'(aggressor) : A;

  // WRITE WATCH
  // A write taken at a rising edge is corrected in memory_model.memory at the
  // falling edge after it. The word is sampled 1 ns after the falling edge, once the controller has
  // moved the address and the previous correction is in, so that the value
  // before the next write is known without racing the model at the rising edge.
  logic [3:0] previous_word;
  logic       pending = 1'b0;
  logic [5:0] pending_address;
  logic [3:0] pending_data, pending_before;

  always @(posedge CLK) begin
    pending         <= CE === 1'b1 && WE === 1'b1 && SLEEP === 1'b0;
    pending_address <= MODEL_A;
    pending_data    <= D;
    pending_before  <= previous_word;
  end

  always @(negedge CLK) begin
    if (pending) correct(pending_address, pending_before, pending_data);
    #1 previous_word = memory_model.memory[MODEL_A];
  end

  // CORRECTION AFTER A WRITE
  task automatic correct(input logic [5:0] address, input logic [3:0] old_word, input logic [3:0] new_word);
    logic rose, fell, victim_rose, victim_fell;
    rose        = old_word[aggressor_bit] === 1'b0 && new_word[aggressor_bit] === 1'b1;
    fell        = old_word[aggressor_bit] === 1'b1 && new_word[aggressor_bit] === 1'b0;
    victim_rose = old_word[victim_bit] === 1'b0 && new_word[victim_bit] === 1'b1;
    victim_fell = old_word[victim_bit] === 1'b1 && new_word[victim_bit] === 1'b0;
    if (address == 6'(victim))
      case (kind)
        SA0:     memory_model.memory[victim][victim_bit] = 1'b0;
        SA1:     memory_model.memory[victim][victim_bit] = 1'b1;
        TF_RISE: if (victim_rose) memory_model.memory[victim][victim_bit] = 1'b0;
        TF_FALL: if (victim_fell) memory_model.memory[victim][victim_bit] = 1'b1;
        default: ;
      endcase
    if (address == 6'(aggressor))
      case (kind)
        CFIN_RISE:  if (rose) memory_model.memory[victim][victim_bit] = ~memory_model.memory[victim][victim_bit];
        CFIN_FALL:  if (fell) memory_model.memory[victim][victim_bit] = ~memory_model.memory[victim][victim_bit];
        CFID_RISE0: if (rose) memory_model.memory[victim][victim_bit] = 1'b0;
        CFID_RISE1: if (rose) memory_model.memory[victim][victim_bit] = 1'b1;
        CFID_FALL0: if (fell) memory_model.memory[victim][victim_bit] = 1'b0;
        CFID_FALL1: if (fell) memory_model.memory[victim][victim_bit] = 1'b1;
        default: ;
      endcase
  endtask

endmodule
