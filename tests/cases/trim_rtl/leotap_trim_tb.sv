// Testbench of the trim sequencer around a macro that follows a forced pass and fail map.
`timescale 1ns/1ps

module leotap_trim_tb;

  localparam real PERIOD     = 5.0;
  localparam int  MAX_CYCLES = 3000;  // per trim
  localparam int  RUNS       = 2;

  logic       CLK = 1'b0;
  logic       RST = 1'b1;
  logic       START = 1'b0;
  logic [7:0] Q = 8'hxx;
  wire        CE, WE, DONE, FAIL;
  wire  [4:0] A;
  wire  [7:0] D;
  wire  [3:0] TRIM;

  leotap_trim dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // MAP AND PATTERNS
  logic [15:0] pattern_words [0:31];  // checkerboard, complement
  logic [15:0] checkerboard_map, complement_map;
  logic [15:0] pass_map [0:1];
  int          slow_word;             // 32 makes every word fail
  logic [7:0]  flip;
  string       pattern_file;

  // CHECK STATE
  int          errors = 0;
  logic        armed = 1'b0;
  logic        last_ce;
  logic [3:0]  last_trim;
  logic        last_done;
  realtime     edge_time;
  logic [31:0] covered [0:1][0:15];
  int          last_code;
  int          last_pattern;

  task automatic error(input string message);
    errors++;
    if (errors <= 20)
      $display("error %0t: %s", $time, message);
  endtask

  task automatic clear_coverage();
    for (int pattern = 0; pattern < 2; pattern++)
      for (int code = 0; code < 16; code++)
        covered[pattern][code] = 32'h0;
    last_code    = -1;
    last_pattern = -1;
  endtask

  // BEHAVIOURAL MACRO

  // Q goes unknown just after a read's edge and shows the word from 3 ns on, so only
  // the next edge sees the read's data.
  logic [7:0] memory [0:31];

  always @(posedge CLK) begin
    edge_time = $realtime;
    if (CE === 1'b1 && WE === 1'b1) begin
      memory[A] <= D;
    end else if (CE === 1'b1 && WE === 1'b0) begin
      int         pattern;
      logic [7:0] word;
      word = memory[A];
      if (word === pattern_words[A][15:8])
        pattern = 0;
      else if (word === pattern_words[A][7:0])
        pattern = 1;
      else begin
        pattern = -1;
        error($sformatf("read of word %0d finds %h, neither pattern", A, word));
      end

      if (pattern >= 0) begin
        covered[pattern][TRIM][A] = 1'b1;
        if (pattern == last_pattern && TRIM < last_code)
          error($sformatf("code %0d read after code %0d", TRIM, last_code));
        last_pattern = pattern;
        last_code    = TRIM;
        if (!pass_map[pattern][TRIM] && (slow_word == 32 || slow_word == A))
          word = word ^ flip;
      end
      Q <= #0.3 8'hxx;
      Q <= #3.0 word;
    end
  end

  // PIN RULES

  always @(posedge CLK) begin
    if (armed) begin
      if (CE === 1'b1 && WE === 1'b1 && TRIM !== 4'd15)
        error($sformatf("write at TRIM %0d", TRIM));
      if (TRIM !== last_trim && (last_ce !== 1'b0 || CE !== 1'b0))
        error($sformatf("TRIM moved from %0d to %0d next to an edge with CE high", last_trim, TRIM));
      if (last_done === 1'b1 && DONE === 1'b1 && (CE !== 1'b0 || TRIM !== last_trim))
        error("CE or TRIM moved after DONE");
      last_ce   = CE;
      last_trim = TRIM;
      last_done = DONE;
    end
  end

  always @(TRIM)
    if (armed && $realtime != edge_time)
      error("TRIM moved away from a CLK edge");

  always @(negedge CLK)
    if (armed && ^{CE, WE, A, D, TRIM, DONE, FAIL} === 1'bx)
      error($sformatf("unknown output CE %b WE %b A %b D %b TRIM %b DONE %b FAIL %b",
                      CE, WE, A, D, TRIM, DONE, FAIL));

  // STIMULUS

  initial begin
    if (!$value$plusargs("checkerboard=%h", checkerboard_map) ||
        !$value$plusargs("complement=%h", complement_map) ||
        !$value$plusargs("slow_word=%d", slow_word) ||
        !$value$plusargs("flip=%h", flip) ||
        !$value$plusargs("patterns=%s", pattern_file)) begin
      $display("error: missing plusarg");
      $finish;
    end
    pass_map[0] = checkerboard_map;
    pass_map[1] = complement_map;
    $readmemh(pattern_file, pattern_words);
    for (int word = 0; word < 32; word++)
      if (^pattern_words[word] === 1'bx) begin
        $display("error: pattern file %s has no word %0d", pattern_file, word);
        $finish;
      end

    @(negedge CLK);
    armed     = 1'b1;
    last_ce   = CE;
    last_trim = TRIM;
    last_done = DONE;
    repeat (2) @(negedge CLK);
    RST = 1'b0;

    for (int run = 0; run < RUNS; run++) begin
      int cycles;
      clear_coverage();
      repeat (5) @(negedge CLK);

      // The first trim keeps START high until after DONE, which must still run one trim.
      START = 1'b1;
      @(negedge CLK);
      if (run > 0)
        START = 1'b0;
      if (DONE !== 1'b0)
        error("DONE still high after START");

      cycles = 1;
      while (DONE !== 1'b1 && cycles < MAX_CYCLES) begin
        @(negedge CLK);
        cycles++;
      end
      if (DONE !== 1'b1) begin
        $display("error: no DONE within %0d cycles", MAX_CYCLES);
        $display("errors %0d", errors + 1);
        $finish;
      end
      repeat (3) @(negedge CLK);
      START = 1'b0;

      repeat (40) @(negedge CLK);
      $display("result run %0d done %b fail %b trim %0d cycles %0d", run, DONE, FAIL, TRIM, cycles);
      for (int pattern = 0; pattern < 2; pattern++) begin
        logic [15:0] complete, touched;
        for (int code = 0; code < 16; code++) begin
          complete[code] = &covered[pattern][code];
          touched[code]  = |covered[pattern][code];
        end
        $display("sweep run %0d pattern %0d complete %h touched %h", run, pattern, complete, touched);
      end
    end

    $display("errors %0d", errors);
    $finish;
  end

endmodule
