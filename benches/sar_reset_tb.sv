// Reset and search testbench of trim_sar against an ideal comparator.
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real PERIOD = 100.0;     // ns, 10 MHz
  localparam real PRE_ZERO = 0.557;   // V, pre at code 0
  localparam real STEP = 4.5e-3;      // V a code
  localparam real LOW_END = 0.604;    // V, vref range
  localparam real HIGH_END = 0.654;
  localparam int TARGETS = 32;
  localparam int SEARCH_CLOCKS = 40;  // longest wait for done
  localparam int HOLD_CLOCKS = 6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       cmp;
  logic [4:0] trim;
  logic       clk_cmp;
  logic       done;
  real        vref = LOW_END;

  int unknown_outputs = 0;
  int failures = 0;
  int done_rises = 0;
  int decisions = 0;
  bit reset_seen = 1'b0;

  trim_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .trim(trim),
      .clk_cmp(clk_cmp),
      .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  function automatic real pre(input logic [4:0] code);
    return PRE_ZERO + STEP * code;
  endfunction

  // Latched on the rising comparator clock, as the macro's comparator is
  initial cmp = 1'b0;
  always @(posedge clk_cmp) cmp <= (^trim === 1'bx) ? 1'bx : (pre(trim) > vref);

  // MONITORS
  // Icarus 13 gives $isunknown of a concatenation as 1 for some known values, so x and z are
  // found through the reduction instead
  always @(negedge clk)
    if (reset_seen && (^{trim, clk_cmp, done}) === 1'bx) unknown_outputs++;

  always @(posedge done) done_rises++;
  always @(posedge clk_cmp) decisions++;

  function automatic int nearest(input real target);
    int code;
    code = $rtoi($floor((target - PRE_ZERO) / STEP + 0.5));
    if (code < 0) code = 0;
    if (code > 31) code = 31;
    return code;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("sar_reset_tb: %s", message);
  endtask

  task automatic search(input real target);
    int clocks;
    int expected;
    logic [4:0] found;

    expected = nearest(target);
    vref = target + STEP / 2;
    done_rises = 0;
    decisions = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    clocks = 0;
    while (done !== 1'b1 && clocks < SEARCH_CLOCKS) begin
      @(negedge clk);
      clocks++;
    end
    if (done !== 1'b1) begin
      fail($sformatf("search for %.4f V did not finish in %0d clocks", target, SEARCH_CLOCKS));
      return;
    end

    found = trim;
    if (found !== expected)
      fail($sformatf("search for %.4f V ended on code %0d, expected %0d", target, found, expected));

    // Code held until the next start
    repeat (HOLD_CLOCKS) begin
      @(negedge clk);
      if (trim !== found || done !== 1'b1 || clk_cmp !== 1'b0)
        fail($sformatf("search for %.4f V did not hold code %0d", target, found));
    end
    if (done_rises != 1)
      fail($sformatf("done rose %0d times in the search for %.4f V", done_rises, target));
    if (decisions != 5)
      fail($sformatf("clk_cmp rose %0d times in the search for %.4f V, expected 5", decisions, target));
  endtask

  task automatic check_reset_state(input string when);
    if (trim !== 5'd16 || clk_cmp !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: trim %b, clk_cmp %b, done %b, expected 10000, 0, 0", when, trim, clk_cmp, done));
  endtask

  initial begin
    // UNKNOWN START
    // Reset lands between clock edges, so the monitor never races it
    repeat (3) @(negedge clk);
    #(PERIOD / 4) rst_n = 1'b0;
    reset_seen = 1'b1;
    repeat (2) @(negedge clk);
    check_reset_state("in reset");
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check_reset_state("after reset");

    // SEARCHES
    // The first and last targets lie beyond the DAC's reach, so the search must end on 0 and 31
    search(PRE_ZERO - 2 * STEP);
    for (int index = 0; index < TARGETS; index++)
      search(LOW_END + (HIGH_END - LOW_END) * index / (TARGETS - 1));
    search(PRE_ZERO + 33 * STEP);

    // RESET IN A SEARCH
    vref = LOW_END;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (6) @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    check_reset_state("reset in a search");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_reset_state("after the reset in a search");
    search(LOW_END);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
