`timescale 1ns / 1ps

// +cases=DIR runs every case on the tables in DIR; +mode=corner +table=FILE +seed=N runs one
// search on one die and prints its code.
module tb_trim_search;

  localparam int CODE_CYCLES = 68;  // 64 march cycles, 3 to drain the last read, 1 to judge
  localparam int SYNC = 2;          // start's synchronizer
  localparam int TIMEOUT = 8 * CODE_CYCLES + 40;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
  wire clk_en, cs, we, done, fail;
  wire [3:0] a;
  wire [15:0] d, q;
  wire [2:0] trim, code;

  always #2.5 clk = ~clk;

  trim_search dut (.clk, .rst_n, .start, .clk_en, .cs, .we, .a, .d, .trim, .q, .code, .done,
                   .fail);

  // ---- MACRO: clock gate latched while CLK is low; inputs a flip-flop's clock-to-output late
  logic en_l;
  always_latch if (!clk) en_l = clk_en;
  wire mclk = clk & en_l;
  wire cs_m, we_m;
  wire [3:0] a_m;
  wire [15:0] d_m;
  wire [2:0] trim_m;
  assign #0.3 {cs_m, we_m, a_m, d_m, trim_m} = {cs, we, a, d, trim};

  torsa_model mem (.CLK(mclk), .CS(cs_m), .WE(we_m), .A(a_m), .D(d_m), .TRIM(trim_m), .Q(q));

  integer checks = 0, failures = 0;
  string cases_dir, table_file, mode;
  integer seed;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("PASS %s: %s", name, detail);
    else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic apply_reset();
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  // A one-cycle start pulse; cycles from the edge that takes start to the edge that sets done.
  task automatic search(output integer cycles);
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    cycles = 0;
    @(negedge clk);
    start = 1'b0;
    // done of the last search falls as this one begins
    while (done && cycles < SYNC + 2) begin
      @(posedge clk);
      #1 cycles++;
    end
    while (!done && cycles < TIMEOUT) begin
      @(posedge clk);
      #1 cycles++;
    end
  endtask

  function automatic bit load(input string name);
    return mem.load_table({cases_dir, "/", name});
  endfunction

  // One full search on one table: code, fail, its length, and what it leaves on the macro.
  task automatic case_search(input string name, input string tbl, input integer want_code,
                             input bit want_fail, input integer tries, input integer die);
    integer cycles, bad0, unk0, rd0;
    bit held;
    if (!load(tbl)) begin
      check(name, 1'b0, {"table ", tbl, " not read"});
      return;
    end
    mem.draw_die(die);
    apply_reset();
    bad0 = mem.bad_bits;
    unk0 = mem.unknown_inputs;
    rd0 = mem.reads;
    search(cycles);
    check({name, ".code"}, done === 1'b1 && code === want_code[2:0],
          $sformatf("code %0d done %b, expected %0d", code, done, want_code));
    check({name, ".fail"}, fail === want_fail, $sformatf("fail %b, expected %b", fail, want_fail));
    check({name, ".cycles"}, cycles == SYNC + tries * CODE_CYCLES,
          $sformatf("%0d cycles, expected %0d (%0d codes)", cycles, SYNC + tries * CODE_CYCLES, tries));
    check({name, ".macro_inputs_known"}, mem.unknown_inputs == unk0,
          $sformatf("%0d macro cycles with unknown inputs", mem.unknown_inputs - unk0));
    check({name, ".march_reads"}, mem.reads - rd0 == 32 * tries,
          $sformatf("%0d reads on the macro, expected 32 a code", mem.reads - rd0));
    check({name, ".reads_failed"}, (mem.bad_bits > bad0) == (tries > 1 || want_fail),
          $sformatf("%0d bit reads failed on the macro", mem.bad_bits - bad0));
    // done, code and the macro's trim held, nothing driven, until the next start
    held = 1'b1;
    repeat (50) begin
      @(posedge clk);
      #1;
      if (done !== 1'b1 || code !== want_code[2:0] || fail !== want_fail || trim !== code
          || cs !== 1'b0 || clk_en !== 1'b0) held = 1'b0;
    end
    check({name, ".held"}, held, "done, code, fail and TRIM = code held 50 cycles, CS low");
  endtask

  task automatic case_reset_mid_search();
    integer cycles;
    bit known;
    void'(load("fail_0_2.txt"));
    mem.draw_die(seed);
    apply_reset();
    search(cycles);
    // a fresh search, reset while it marches code 1
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (SYNC + CODE_CYCLES + 20) @(posedge clk);
    #1.3 rst_n = 1'b0;
    #0.2;
    known = clk_en === 1'b0 && cs === 1'b0 && we === 1'b0 && a === 4'd0 && d === 16'd0
            && trim === 3'd7 && code === 3'd7 && done === 1'b0 && fail === 1'b0;
    check("reset_mid_search.asserted", known,
          $sformatf("at once: clk_en %b cs %b we %b a %h d %h trim %0d code %0d done %b fail %b",
                    clk_en, cs, we, a, d, trim, code, done, fail));
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    check("reset_mid_search.idle", done === 1'b0 && cs === 1'b0 && clk_en === 1'b0,
          "after release, no search until start");
    search(cycles);
    check("reset_mid_search.code", done === 1'b1 && code === 3'd4 && fail === 1'b0,
          $sformatf("new search: code %0d fail %b, expected 4 and 0", code, fail));
    check("reset_mid_search.cycles", cycles == SYNC + 4 * CODE_CYCLES, $sformatf("%0d cycles", cycles));
  endtask

  task automatic case_start_while_busy();
    integer cycles, n;
    bit restarted;
    void'(load("fail_0_2.txt"));
    mem.draw_die(seed);
    apply_reset();
    // start as a level: held high through the search and past done
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    cycles = 0;
    restarted = 1'b0;
    while (!done && cycles < TIMEOUT) begin
      @(posedge clk);
      #1 cycles++;
      // a second rising edge of start while busy, on top of the level
      if (cycles == 150) start = 1'b0;
      if (cycles == 151) start = 1'b1;
    end
    check("start_while_busy.code", done === 1'b1 && code === 3'd4 && fail === 1'b0,
          $sformatf("code %0d fail %b, expected 4 and 0", code, fail));
    check("start_while_busy.cycles", cycles == SYNC + 4 * CODE_CYCLES,
          $sformatf("%0d cycles, expected %0d: start while busy is ignored", cycles,
                    SYNC + 4 * CODE_CYCLES));
    n = 0;
    repeat (100) begin
      @(posedge clk);
      #1;
      if (done !== 1'b1 || clk_en !== 1'b0) restarted = 1'b1;
      n++;
    end
    check("start_level_after_done", !restarted, "start held high after done starts nothing");
    @(negedge clk) start = 1'b0;
    search(cycles);
    check("start_again", done === 1'b1 && code === 3'd4 && cycles == SYNC + 4 * CODE_CYCLES,
          $sformatf("start low then high: code %0d in %0d cycles", code, cycles));
  endtask

  // Random offsets make some but not all reads fail at a code: the search must stop at the first
  // code with none, and the same die must give the same code.
  task automatic case_marginal_die(input integer die);
    integer k, nf[8], first, want, cycles, c1;
    bit partial;
    string name;
    name = $sformatf("marginal_seed%0d", die);
    if (!load("marginal.txt")) begin
      check(name, 1'b0, "table marginal.txt not read");
      return;
    end
    mem.draw_die(die);
    first = 8;
    partial = 1'b0;
    for (k = 0; k < 8; k++) begin
      nf[k] = mem.march_fails(k);
      if (nf[k] > 0 && nf[k] < 512) partial = 1'b1;
      if (nf[k] == 0 && first == 8) first = k;
      $display("  marginal die seed %0d: code %0d, %0d of 512 bit reads fail", die, k, nf[k]);
    end
    check({name, ".partial_code"}, partial, "a code at which some, not all, reads fail");
    want = first >= 7 ? 7 : first + 1;
    case_search(name, "marginal.txt", want, first >= 7, first >= 7 ? 8 : first + 1, die);
    c1 = code;
    mem.draw_die(die);
    apply_reset();
    search(cycles);
    check({name, ".same_die_same_code"}, code === c1[2:0], $sformatf("code %0d then %0d", c1, code));
  endtask

  initial begin
    // reset asserted before the first clock edge, as at power-up
    #0.1 rst_n = 1'b0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("mode=%s", mode)) mode = "cases";
    if (mode == "corner") begin : corner_mode
      integer cycles;
      if (!$value$plusargs("table=%s", table_file) || !mem.load_table(table_file)) begin
        $display("CORNER ERROR: no table read");
        $finish;
      end
      mem.draw_die(seed);
      for (int k = 0; k < 8; k++)
        $display("die seed %0d code %0d: %0d of 512 bit reads fail, r7_fail %0d", seed, k,
                 mem.march_fails(k), mem.r7_fail[k]);
      apply_reset();
      search(cycles);
      if (done !== 1'b1 || $isunknown({code, fail}) || mem.unknown_inputs != 0)
        $display("CORNER ERROR: done %b code %b fail %b, %0d macro cycles with unknown inputs",
                 done, code, fail, mem.unknown_inputs);
      else begin
        $display("cycles = %0d", cycles);
        $display("code = %0d", code);
        $display("fail = %0d", fail);
        $display("END corner");
      end
      $finish;
    end
    if (!$value$plusargs("cases=%s", cases_dir)) begin
      $display("CASES ERROR: no +cases=DIR");
      $finish;
    end
    check("garbled_table_refused", !load("garbled.txt"), "the model refuses a garbled table");
    check("short_table_refused", !load("short.txt"), "the model refuses a table of 7 codes");
    check("r7_inconsistent_table_refused", !load("r7_inconsistent.txt"),
          "the model refuses a code below R7's 115 mV marked as passing");
    case_search("code0_passes", "pass_code0.txt", 1, 1'b0, 1, seed);
    case_search("codes0_2_fail", "fail_0_2.txt", 4, 1'b0, 4, seed);
    case_search("first_pass_code6", "first_pass_6.txt", 7, 1'b0, 7, seed);
    case_search("only_code7_passes", "only_7.txt", 7, 1'b1, 8, seed);
    case_search("no_code_passes", "none.txt", 7, 1'b1, 8, seed);
    case_reset_mid_search();
    case_start_while_busy();
    for (int k = 0; k < 3; k++) case_marginal_die(seed + k);
    check("macro_inputs_known_whole_run", mem.unknown_inputs == 0,
          $sformatf("%0d macro clock edges with unknown inputs in the whole run",
                    mem.unknown_inputs));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("END cases");
    $finish;
  end

endmodule
