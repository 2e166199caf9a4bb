// On-chip production trim of the Leotap macro's sense timing code.
module leotap_trim (
  input  logic       CLK,
  input  logic       RST,
  input  logic       START,
  input  logic [7:0] Q,
  output logic       CE,
  output logic       WE,
  output logic [4:0] A,
  output logic [7:0] D,
  output logic [3:0] TRIM,
  output logic       DONE,
  output logic       FAIL
);

  localparam logic [3:0] SLOWEST   = 4'd15;
  localparam logic [4:0] LAST_WORD = 5'd31;
  localparam logic [4:0] GUARD     = 5'd2;

  typedef enum logic [3:0] {
    IDLE,
    SETTLE_WRITE,  // whole idle cycle at TRIM 15
    WRITE,
    WRITE_END,     // idle edge that moves TRIM to code 0
    SETTLE_READ,   // whole idle cycle at the new code
    READ,
    READ_END,      // idle edge that moves TRIM on
    DRAIN,         // last read still in the pipeline
    DECIDE
  } state_t;

  state_t     state, state_next;
  logic [4:0] word, word_next;
  logic [3:0] trim_next;
  logic       complement, complement_next;  // pattern under test
  logic       start_held;
  logic       data;                         // every bit of a pattern word is equal
  logic       no_code;

  // READ PIPELINE
  logic       issued, issued_expect, issued_last, issued_complement;
  logic       sampled, sampled_expect, sampled_last, sampled_complement;
  logic [7:0] q_sample;
  logic       match, clean, code_clean;

  // RESULTS
  logic [15:0] checker_pass;      // one bit per code, code 0 at bit 0 once full
  logic [3:0]  result_code;
  logic        both_pass;
  logic        found;
  logic [4:0]  trimmed;           // first passing code plus guard
  logic [3:0]  trimmed_code;
  logic        guard_fault;
  logic        sweep_over;

  // NEXT STATE

  // The complement sweep can stop at the top of the guard band because no later code
  // changes the result. The checkerboard sweep cannot, since the first code where both
  // patterns pass is not known until the complement is read.
  assign sweep_over   = (TRIM == SLOWEST) || (complement && found && {1'b0, TRIM} == trimmed);
  assign no_code      = !found || trimmed[4] || guard_fault;
  assign trimmed_code = trimmed[3:0];

  always_comb begin
    state_next      = state;
    word_next       = word;
    trim_next       = TRIM;
    complement_next = complement;

    case (state)
      IDLE: begin
        if (START && !start_held) begin
          trim_next       = SLOWEST;
          complement_next = 1'b0;
          state_next      = SETTLE_WRITE;
        end
      end

      SETTLE_WRITE: state_next = WRITE;

      WRITE: begin
        word_next = word + 5'd1;
        if (word == LAST_WORD)
          state_next = WRITE_END;
      end

      WRITE_END: begin
        trim_next  = 4'd0;
        state_next = SETTLE_READ;
      end

      SETTLE_READ: state_next = READ;

      READ: begin
        word_next = word + 5'd1;
        if (word == LAST_WORD)
          state_next = READ_END;
      end

      READ_END: begin
        if (!sweep_over) begin
          trim_next  = TRIM + 4'd1;
          state_next = SETTLE_READ;
        end else if (!complement) begin
          trim_next       = SLOWEST;
          complement_next = 1'b1;
          state_next      = SETTLE_WRITE;
        end else begin
          state_next = DRAIN;
        end
      end

      DRAIN: state_next = DECIDE;

      // Without a usable code TRIM rests at 15, the code of the writes.
      DECIDE: begin
        trim_next  = no_code ? SLOWEST : trimmed_code;
        state_next = IDLE;
      end

      default: state_next = IDLE;
    endcase
  end

  // SEQUENCER REGISTERS

  // A reset during a read can move TRIM inside that read. Only the read's data is lost,
  // because the 8T cells are never disturbed by a read.
  always_ff @(posedge CLK) begin
    if (RST) begin
      state      <= IDLE;
      word       <= 5'd0;
      complement <= 1'b0;
      start_held <= 1'b0;
      CE         <= 1'b0;
      WE         <= 1'b0;
      data       <= 1'b0;
      TRIM       <= SLOWEST;
      DONE       <= 1'b0;
      FAIL       <= 1'b0;
    end else begin
      state      <= state_next;
      word       <= word_next;
      complement <= complement_next;
      start_held <= START;
      CE         <= (state_next == WRITE) || (state_next == READ);
      WE         <= (state_next == WRITE);
      data       <= complement_next ^ word_next[1] ^ word_next[0];
      TRIM       <= trim_next;

      if (state == IDLE && state_next != IDLE) begin
        DONE <= 1'b0;
        FAIL <= 1'b0;
      end else if (state == DECIDE) begin
        DONE <= 1'b1;
        FAIL <= no_code;
      end
    end
  end

  assign A = word;
  assign D = {8{data}};

  // READ PIPELINE REGISTERS

  // Q is registered as it arrives and compared a cycle later, to keep the macro's
  // access time off the compare path.
  assign match      = (q_sample == {8{sampled_expect}});
  assign code_clean = clean && match;
  assign both_pass  = code_clean && checker_pass[0];

  always_ff @(posedge CLK) begin
    if (RST) begin
      issued  <= 1'b0;
      sampled <= 1'b0;
    end else begin
      issued  <= (state == READ);
      sampled <= issued;
    end
  end

  always_ff @(posedge CLK) begin
    if (state == READ) begin
      issued_expect     <= complement ^ word[1] ^ word[0];
      issued_last       <= (word == LAST_WORD);
      issued_complement <= complement;
    end

    if (issued) begin
      q_sample           <= Q;
      sampled_expect     <= issued_expect;
      sampled_last       <= issued_last;
      sampled_complement <= issued_complement;
    end
  end

  // RESULT REGISTERS

  always_ff @(posedge CLK) begin
    if (RST || (state == IDLE && state_next != IDLE)) begin
      clean        <= 1'b1;
      checker_pass <= 16'h0000;
      result_code  <= 4'd0;
      found        <= 1'b0;
      trimmed      <= 5'd0;
      guard_fault  <= 1'b0;
    end else if (sampled) begin
      clean <= sampled_last || code_clean;

      // The code count wraps after the sixteen checkerboard codes, so it restarts at
      // code 0 with the complement.
      if (sampled_last) begin
        result_code <= result_code + 4'd1;

        if (!sampled_complement) begin
          checker_pass <= {code_clean, checker_pass[15:1]};
        end else begin
          checker_pass <= {1'b0, checker_pass[15:1]};
          if (!found && both_pass) begin
            found   <= 1'b1;
            trimmed <= {1'b0, result_code} + GUARD;
          end
          // Every code read after the first pass lies in its guard band, because the
          // sweep stops at the band's top.
          if (found && !both_pass)
            guard_fault <= 1'b1;
        end
      end
    end
  end

endmodule
